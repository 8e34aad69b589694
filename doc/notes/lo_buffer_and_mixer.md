# LO buffer and mixer, first cut

The failures below were met while sizing lo_buffer and mixer at tt in scratch decks (schematic), with
the IF amplifier stood in by 5 kohm to vdd/2 from each output.

- **Followers slew-limited.** About 70 fF of drain capacitance on each follower's sink let
  only 0.17 V of LO reach the quad. An rppd of 250 ohm now isolates each sink, and the
  followers are Nx=3 at 4 mA.
- **LO pair VCE 1.57 V at tt.** With the termination's centre 0.5 to 0.6 V below vdd, the
  pair's collectors swing 0.34 V about their mean. The centre now sits 0.32 V below vdd.
- **Tail mirrors off by 8%.** sg13_hv NMOS at 0.5 um with mixed finger widths gave 5.5 mA
  for 6 mA and moved about 15%/V with drain voltage. Every sink is now 1 um long with equal
  fingers.
- **Bias drops moved with PMOS error.** Replica currents taken as a difference (a 300 uA
  sink less 200 uA of PMOS feed) moved the bias drops about 10%. Each bias now has its own
  200 uA string and a small 40 uA feed.
- **Quad VCE spread 0.47 V.** A base bias of one VBE above a resistor drop scaled about
  2.3 V of rppd drops by the resistor corners, giving quad VCE from 0.86 to 1.33 V and 0.27 V
  on the mixer sink at ss_hot. Each base bias is now a pair of diode-connected HBTs around
  one rppd drop, so the bias sits one resistor drop below vdd and the quad VCE follows VBE:
  1.01 to 1.12 V over the corners, with at least 0.44 V on the sink.

Open after the first cut:

- The LO buffer draws 16.7 mA against the plan's 14 mA, because 3 mA followers left only
  0.41 V at the quad.
- At ss_cold with the LO on, the LO pair, the followers and the RF pair dip to 0.65 to
  0.76 V of VCE, under the plan's 0.85 V design floor. The quad keeps 0.90 V.
- At ss_hot only 0.37 V of LO reaches the quad, which costs about 0.9 dB of mixer gain.

# IF amplifier and bias, first cut

The figures below are schematic, from scratch decks with the mixer stood in by 150 ohm at
vdd - 0.5 V and from single `signoff sim` runs of the stability and startup benches, while
if_amp and bias were sized.

- **No operating point at ff_cold.** Four amplifier channels with their mixers and bias
  defeated gmin and source stepping. The benches now hold two channels, give starting values
  near the solution (`.nodeset`), and put 1 Gohm from every node to ground (`rshunt`). The
  phase margins did not move in four digits. The starting values name inner nodes of if_amp
  and bias, so renaming those nodes stops ngspice.
- **Start-up stopped.** A transient from `uic` at ss_cold stopped on 'timestep too small'
  at 20 ps. The start-up bench now takes the transient's own operating point at zero supply,
  where every node is at 0 V, and ramps the supply over 1 us.
- **Nulling zero in band.** One nulling resistor shared by both Miller capacitors put the
  zero in band in short range (45 degrees). Each capacitor now has its own resistor.
- **Switch gates coupled.** With RANGE driving the switch gates from the pin through 10 kohm,
  two bench copies disturbed each other by 0.14 degrees. A second inverter now buffers the
  pin.
- **CMFB tail in triode at ss_cold.** 0.37 V against 0.47 V needed gave a 40 mV common-mode
  error. The tail, its mirror and the pair were widened.
- **Output common mode 30 to 40 mV high.** The sink ratio was off. The sinks are now 130 um.
- **Bias cascode gate at 0.25 V.** The cascode diode at W/L 0.5 was too weak, and the PMOS
  masters at 20/2 um needed 0.54 V. The diode is now 2/1 um and the masters 40/2 um.

Open after the first cut:

- Gain-bandwidth is 0.78 GHz at tt (0.55 GHz at ss_hot) against the plan's 1 GHz. The
  long-range roll-off at 100 MHz is -0.32 dB at tt and -1.07 dB at ss_hot.
- The pole of switch, tap and input gate reaches 3.3 GHz at ss_hot only without the tap's
  own resistance (0.8 to 1.2 kohm). With it, 1.29 GHz in long range and 0.87 GHz in short
  range. The loop benches include it.
- The stability bench injects on one side and separates the differential and common-mode
  loops by symmetry, so it must not be run with mismatch samples.

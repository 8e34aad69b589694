Design review of the plan
=========================

The plan was read by reviewers who had no part in it, working cases by hand from the
kit's model cards before any circuit was simulated. A second reading of the plan and the
specification added three cases (S1 to S3). Each finding is listed with the fix that the
design carries and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A quad DC-coupled to the LO followers sits two VBE below the pair's collectors, so its
       VCE reaches about 1.55 V at ff_cold, and at ss_cold the RF pair is left 0.3 to 0.65 V.
     - serious
     - The followers drive the quad bases through cap_cmim, and the bases are biased through
       rppd from a replica that tracks VBE. The RF pair base follows vdd and an sg13_hv sink
       takes the supply's spread.
     - chain bench: vce_max_v at every corner, and the DC VCE of every HBT printed from the
       operating point (vce_dc_min_v, vce_dc_max_v), recorded at ss_cold and ff_cold in
       doc/notes/headroom.md.
   * - R2
     - The worst-corner Friis sum used the typical LNA gain, and referring the back end to the
       held gain instead of the DSB conversion gain read 0.9 dB low.
     - serious
     - The noise bench sums with the corner's own LNA available gain and refers the back end's
       noise to 2 (2/pi)^2 of the held gain.
     - tests/test_noise.py (Friis and DSB known answers), nf_dsb at every corner with
       nf_lna_db and gav_lna_db printed.
   * - R3
     - ngspice gives the source resistor the circuit's temperature, so at ss_hot a true
       10.0 dB reads 8.8 dB.
     - serious
     - The source resistors of both .noise decks are noiseless and the noise arithmetic adds
       their 290 K noise. An instance temperature was not used, because ngspice 45 gives a
       resistor with temp=T the noise of T + 300.15 K (see the noise-source note).
     - tests/test_noise.py runs a matched 6 dB pad at 125 C through the same noise code and
       expects 1 + (L - 1) T/290 within 0.02 dB.
   * - R4
     - vce_max was taken only at -40 dBm in long range, while the short-range P1dB input swings
       the quad collectors by about 0.14 V a side.
     - serious
     - The chain bench adds 5 ns in short range at -28 dBm and prints vce_max_v again. Both
       values are judged.
     - vce_max row at every corner.
   * - R5
     - An sg13_hv NMOS range switch with its gate at vdd is off at the taps (2.15 to 2.84 V).
     - serious
     - Transmission-gate switches, a weak pull-up on RANGE so an open pin selects long range.
     - step and stability benches at every corner, with the switches in the loop.
   * - R6
     - One Miller capacitor cannot give 55 degrees in short range, where the feedback factor
       is 0.61.
     - serious
     - RANGE also switches the Miller capacitance, with a nulling resistor in series.
     - pm_long, pm_short and pm_cm at every corner, with crossover and gain margin printed.
   * - R7
     - A held quad had no DC path through the LO buffer's coupling capacitors, so the held
       benches would divide by zero.
     - serious
     - lo_buffer and mixer are separate leaf cells. Held benches put a floating 0.6 V across the
       mixer's quad-base pins through 50 ohm a side, around the mixer's own bias.
     - step bench (held gain of each range printed), noise bench (held_gain_db printed).
   * - R8
     - CI time was under-counted.
     - minor
     - Faults aim at short benches. The chain bench is held to 5 CPU minutes a corner.
     - bench CPU times at tt recorded in doc/notes/run_times.md.
   * - R9
     - The LO reaches the pair at 0.35 V, not 0.45 V, because the pair's input impedance sits
       across the termination.
     - minor
     - The LO budget starts from 0.35 V differential.
     - the chain bench prints the LO swing at the quad bases at 77 GHz (lo_swing_v), and the
       core bench of the drawn core prints it at 76, 77 and 81 GHz at every corner.
   * - R10
     - npn13G2 ignores le, and the emitter coil had lost its 2 pi.
     - minor
     - The sweep covers Nx and parallel devices with current density as the fine trim. The
       emitter coil is 50 ohm over 2 pi fT.
     - device tables, s11 at every corner.
   * - R11
     - The offset run started from a balanced quad, where the offset is ten times larger and
       decays with about 1 ns.
     - minor
     - 10 ns of transient, mean of the last 3 ns.
     - offset bench, not built yet (listed in signoff/pending).
   * - S1
     - lo_buffer and mixer checked only as separate cells: a short or a spacing fault at the
       abutment passes both, and coupling across the edge is missing from the extraction.
     - serious
     - The layout script also builds the abutted core as one cell with lobp and lobn as ports,
       with its own analog configuration (DRC, LVS, extraction), and the chain bench uses
       that extraction.
     - signoff/mixer_lo.toml: DRC, LVS and extraction of the abutted core, and the core bench
       on its extraction at every corner. The chain bench does not use the extraction yet
       (listed in signoff/pending).
   * - S2
     - The IF amplifier could latch with both outputs low at power-up in short range at
       ss_cold, where the short-range tap sits near 0.95 V.
     - serious
     - Transmission-gate switches, which conduct at a low tap. The first stage sets its load
       bias from its own resistive common-mode sense, and the CMFB drives the output sinks.
       No latch was seen from a 0 V start in either range at any corner.
     - startup bench: a supply ramp from discharged outputs in both ranges at every corner,
       row if_startup.
   * - S3
     - Gain was budgeted and tested only at 77 GHz. Three tuned networks of loaded Q 8 lose
       about 6.6 dB at 81 GHz.
     - serious
     - Low loaded Q in the LNA and balun. The sparam bench prints the LNA and balun gain over
       76 to 81 GHz relative to 77 GHz.
     - row band_flatness and the goal band_edge_gain_db (worst chain gain plus worst
       flatness) of 28 dB or more.

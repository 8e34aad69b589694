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
       noise to the DSB conversion gain. Since V5 that is the gain measured with the LO on,
       not 2 (2/pi)^2 of the held gain.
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
     - offset bench (20 fixed-seed samples at tt, row if_offset), doc/notes/offset.md.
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

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was read as a design review, with chain runs outside CI at more input levels,
LO frequencies and corner crossings (D1 to D6). The revised plan, with the drawn core as one
cell and the order of the next cut, was read once more by a reviewer who had no part in it
(V1 to V5). No finding eases a row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Short range compresses in the mixer: 1.2 dB between -40 and -28 dBm at ff_cold, so the
       transistors' P1dB is below -28 dBm there.
     - serious
     - The RF tail rises from 6 to 8 mA with the same 20 ohm of degeneration, and a switched
       1.2 kohm shunt across the mixer outputs lowers the quad's IF swing in short range.
       Compression at -28 dBm is now 0.49 dB at ss_cold and 0.48 dB at ff_cold on the
       extraction, a P1dB near -26.2 dBm. The budget's -24 dBm floor is still missed after
       three recorded attempts (signoff/pending).
     - ``make compression`` at every locked corner (doc/notes/compression.md), and the
       model's P1dB once the model exists (not built yet).
   * - D2
     - Conversion gain spreads 8 dB over temperature (37.1 dB at ss_hot, 45.4 dB at ff_cold).
     - serious
     - The LNA's reference diode has 1.5 kohm across it, fed from an 830 uA source, so its
       current, and the stages' with it, rises as VBE falls with temperature (stage 1 runs
       4.3 mA at ss_hot and 2.0 mA at ff_cold, 3.1 mA at tt). The plan's 38 dB at the cold
       corners is not reached: ss_cold keeps its gain, because the slow resistors cancel
       the temperature effect there (doc/notes/next_cut.md).
     - cg_long at every corner, and the compression table.
   * - D3
     - RF pair DC VCE of 0.64 V at ff_cold, under the 0.85 V design floor.
     - serious
     - The RF base-bias string carries 1 mA with a 200 uA feed, so the RF pair's base
       current no longer moves its drop, and the drops are re-split for 0.85 V or more of RF
       pair VCE at every locked corner.
     - the chain's DC VCE of every HBT at every corner (vce_dc_min_v).
   * - D4
     - The chain's operating point fails at a combination of process, supply and
       temperature inside the specification's ranges.
     - serious
     - The chain starts its operating point from the same circuit's solution at 27 C
       (.nodeset on every node). Both failing crossings (tt and ff at 3.63 V and 125 C, "the
       temperature limiting function received NaN") then converge.
     - ``make crossed`` (doc/notes/crossed.md).
   * - D5
     - Noise figure margin of 0.15 dB at ss_hot before extraction.
     - serious
     - The back end is brought down first (V3), and the noise bench refers it to the real
       conversion gain (V5).
     - nf_dsb at every corner, on the extraction of the core.
   * - D6
     - No bench printed the LO swing at 76 and 81 GHz.
     - minor
     - The core bench prints the LO swing at the quad bases at 76, 77 and 81 GHz.
     - core bench of the core's own configuration, at every corner.
   * - V1
     - Once the core is extracted, the chain's saved nodes and its HBT list name nets that
       are not in the raw file, so every chain row fails.
     - serious
     - The chain is a command bench that writes its deck around the netlist that signoff
       simulates, and takes its saved nodes and HBT list from that netlist.
     - tests/test_netlist.py (schematic naming, extracted naming, and a run whose saved
       nodes must all be in the raw file), and the chain bench on the extraction.
   * - V2
     - A bias that rises with temperature would also scale the mixer's base-bias strings,
       leaving the RF sink about 0.1 V at ss_hot.
     - serious
     - Only the LNA's current rises with temperature. The mixer's strings and RF tail stay on
       the flat reference current.
     - the chain's DC VCE of every HBT at ss_hot and ss_cold, and ``make crossed``.
   * - V3
     - The noise floor and the P1dB floor conflict with a back end at 19.7 dB.
     - serious
     - The IF amplifier's input resistor equals the mixer's 130 ohm load, its input pair runs
       2 mA at twice the width, and the long-range switch is six times wider. A larger mixer
       load with a bleed current was tried three times and rejected, because the quad then
       carried less DC current than the RF swing and clipped.
     - nf_back_dsb_db at every corner, and the compression table.
   * - V4
     - Extraction turns the core's MOS devices into about 460 gate fingers.
     - serious
     - The core's DC sinks are drawn with few, wide fingers (about 50 um a finger). The
       extraction holds about 140 devices in place of about 460.
     - the CI times recorded in doc/notes/run_times.md, and one extracted chain at ff_cold
       timed before the rest (5 min 52 s of CPU).
   * - V5
     - The noise estimate assumed ideal switching, about 0.9 dB optimistic at ss_hot.
     - serious
     - The noise bench takes the real conversion gain from a short transient with the LO on
       at that corner, and prints the held and the real gain.
     - nf_dsb at every corner.

Review of the second cut and of the third plan
----------------------------------------------

The second cut was read as a design review, and the chain, the noise bench and the LNA's
operating point were run outside CI at the crossings of passives against transistors and at
single corner sets (E1 to E5). The plan for the next cut was then read by one reviewer who
had no part in it (M1 to M8). No finding eases a row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Three rows failed at the crossings of passives against transistors: a DSB estimate of
       10.98 dB at ss with bcs passives, 2.97 V and 125 C, and 3.05 dB of short-range
       compression at -28 dBm with an RF pair at 1.555 V at ff with wcs passives, 3.63 V and
       -40 C. The front end's gain followed absolute rppd and cap_cmim values.
     - serious
     - The LNA's stage currents are emitter ratios times a Widlar PTAT current (stage 1) and
       a PTAT plus flat current (stage 2), so the slope that the gain needs stays, made from
       a ratio; the damper and the small MIM tuning capacitors are gone, the tanks resonate
       against device capacitance, and the stage currents at each locked corner are written
       beside the bias devices. At tt, res alone now moves the LNA and balun gain by -0.50 dB
       and cap alone by +0.74 dB between bcs and wcs (was +2.66 and +3.47 dB across the
       same sets).
     - ``make sensitivity`` (doc/notes/sensitivity.md) and ``make crossed``
       (doc/notes/crossed.md).
   * - E2
     - Short-range linearity and long-range noise pulled on the same LNA gain: about 0.39 V
       of drive on an RF pair linear to about 0.21 V at the second crossing.
     - serious
     - RANGE also picks the mixer's RF pair by its tail: Nx=4 with 14 ohm in long range,
       Nx=1 with 47 ohm in short range, on the same bases and quad emitters, so no switch
       sits on an RF node. At the locked corners the short range compresses 0.04 to 0.19 dB at
       -28 dBm and at most 0.45 dB at -24 dBm (was 0.49 and about 1.6 dB at ss_cold and
       ff_cold), so its P1dB on transistors is above -24 dBm. At the twenty combinations of
       ``make crossed`` the compression at -28 dBm is 0.20 dB at worst and the largest VCE
       1.454 V (was 3.05 dB and 1.555 V).
     - ``make compression`` at the locked corners (doc/notes/compression.md) and the
       compression columns of ``make crossed``.
   * - E3
     - make crossed ran only the chain, sparam and step, so the noise figure and the
       short-range compression were never judged at the crossings, and the stability bench's
       operating point failed at ff_cold, 3.63 V, 125 C.
     - serious
     - make crossed runs the chain, the noise bench, the short-range chain at -40 and
       -28 dBm, sparam, step, stability and startup at all twenty combinations, and its table
       gives every figure that a row judges with the row's limit and the design target.
     - ``make crossed`` (doc/notes/crossed.md).
   * - E4
     - The layout script holds a general grid router, so the LO and RF wires' lengths and
       symmetry are whatever the search found (quadp 8.13 fF against 5.63 fF on quadn).
     - serious
     - The core becomes a drawing: rows packed from the devices' extents, hand-listed wires,
       the symmetric half mirrored, one explicit equal-length crossover. Every matched pair
       of nets is now within 0.07 fF, and quadp couples 0.38 and 0.43 fF to lobp and lobn.
     - DRC, LVS and the core bench in ``signoff run signoff/mixer_lo.toml``, and the
       routed-against-drawn table in doc/notes/layout_drawing.md.
   * - E5
     - make check stopped where python3 refuses pip installs (PEP 668), although numpy was
       there.
     - minor
     - Setup installs only the packages that the interpreter cannot import, and names a
       package that it cannot install.
     - ``make check`` with the system interpreter and with the default one.
   * - M1
     - The step bench drove the RF pair's bases at 50 MHz, so a range action ahead of the
       mixer was invisible to it.
     - serious
     - The step is the product of the held 50 MHz ratio between ranges from the quad's
       emitters to the IF output and the 77 GHz ratio from RFIN to the quad's emitters, both
       with the quad held. No switch sits on an RF node; the short-range pair stays on the
       RF bases and quad emitters in long range, off, and every bench simulates it there.
     - range_step at every locked corner and in ``make crossed``.
   * - M2
     - The LNA alone could not close the noise figure at the first crossing, because the back
       end there read 20.6 dB.
     - serious
     - The mixer's tail, base strings and load drops run on a VBE/R plus dVBE/R current made
       through rppd, so its drops do not move with the sheet, and the LO buffer takes half
       this current and half a plain mirror, which keeps the swing near flat in the sheet.
       The LO swing at 77 GHz on the extraction is 0.596, 0.447, 0.536 and 0.691 V at tt,
       ss_hot, ss_cold and ff_cold (was 0.549, 0.427, 0.513 and 0.607 V). At ss with bcs passives, 2.97 V and 125 C the
       back end now reads 18.48 dB and the DSB estimate 7.92 dB (was 20.6 and 10.98 dB).
       The back end stays over its 16 dB floor at every 125 C combination (17.39 to
       18.53 dB), listed in signoff/pending.
     - the noise columns of ``make crossed``, with the back end's figure beside its 16 dB
       floor.
   * - M3
     - A current held flat at its 27 C value would remove the LNA's temperature slope.
     - serious
     - Stage 1 runs 2.60, 4.53, 2.00 and 1.75 mA at tt, ss_hot, ss_cold and ff_cold (targets
       in the LNA's cell). In the .ci/run of 270dd58 the DSB estimate is 7.85 dB at ss_hot
       (LNA 5.91 dB), and ff_cold compresses 0.19 dB at -28 dBm and 0.45 dB at -24 dBm
       (``make compression`` on 3654ab2, the same circuit).
     - ``make compression``, nf_dsb at every corner, and the LNA's stage currents in its
       note.
   * - M4
     - The model bench would take 10 to 18 CPU minutes a corner with converted transients on
       the extracted core, and CI would reach about 33 minutes.
     - serious
     - Large-signal figures from one stepped 77 GHz transient with the quad held (six levels of
       40 RF periods), G_mix from the bench's own 15 ns long-range chain run and one 6 ns
       short-range run at 250 MHz IF, timed at ff_cold first: 12.7 CPU minutes there and 9.3
       at tt with other runs on the machine, over the 8 aimed at (note "Model bench").
     - the model bench's CPU time in the CI record (doc/notes/run_times.md).
   * - M5
     - A mirrored drawing cannot wire the quad, because two of its three pairs of nets must
       cross the axis.
     - serious
     - The LO nets stay on their own side, and the other two pairs cross once at the axis in
       an explicit crossover of equal lengths. The script stops when the two branches of a
       pair differ by more than 0.01 um.
     - LVS, the layout fault (the crossover's second branch left on Metal3), and the chain's
       IF DC offset at tt and ff_cold (doc/notes/layout_drawing.md).
   * - M6
     - Supply power would be judged at crossings where the specification does not set it.
     - minor
     - The crossed table reports supply power at every combination and judges it at tt only.
     - ``make crossed``.
   * - M7
     - The 1 dB test belongs to the cascade, and a block that compresses 0.2 dB there cannot
       be extrapolated.
     - minor
     - The solved P1dB must lie inside the levels that each compressing block's runs
       covered, or the model bench fails. bermix/model.py raises for such a level, naming the
       block, and tests/test_model.py holds a case above and below a block's range.
     - tests/test_model.py, and p1db_short at every corner.
   * - M8
     - A fixed position table would overlap a resized device.
     - minor
     - Rows are packed from the devices' extents. Resized sinks and RF pairs were drawn with
       no edit of the script.
     - DRC and LVS in ``signoff run signoff/mixer_lo.toml``, and the resize trials in
       doc/notes/layout_drawing.md.

Review of the third cut and of the fourth plan
----------------------------------------------

The third cut was read as a design review, with the whole chain run outside CI at a 50 MHz IF
with the LO running, with the core as its schematic, and with the LO at 76 and 81 GHz at the
high-gain crossing (F1 to F4). The plan for the fourth cut was then read by one reviewer who had
no part in it (N1 to N7). A reading of the datasheet against the specification added P1, and a
reading of the drawn core against the kit's latch-up rule added P2. No finding eases a row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the LO running, the whole chain's step at 50 MHz is 18.33 dB at ff_cold and
       14.54 dB at ss_hot, while the held step bench read 17.85 and 14.80 dB.
     - serious
     - The step bench takes the step with the LO running (N1, N2). At 77 GHz the pairs' current
       gain is only fT/f, which acts on the long pair through its small emitter impedance, so
       the step followed the HBT corner and temperature. The short pair gets 85 ohm base
       resistors and 29 ohm of degeneration, so its gain follows fT too.
     - range_step at every corner in CI on the LO-on bench, ``make step-direct`` at tt,
       ss_hot and ff_cold, and the step at every crossing of ``make crossed``
       (doc/notes/range_step.md).
   * - F2
     - The routed core puts -32.5 mV (tt) and -48.1 mV (ff_cold) of DC offset on the IF
       output with no mismatch and the LO running, through unequal LO couplings.
     - serious
     - The core is drawn with a mirrored half and one equal-length crossover (E4, M5). The
       chain prints its IF DC offset over its fit window, and the offset row has a mean
       beside its sigma.
     - if_dc_offset_mv of the chain at every corner, the offset rows, and the
       routed-against-drawn table in doc/notes/layout_drawing.md.
   * - F3
     - At ff with wcs passives, 3.63 V and -40 C, with the LO at 81 GHz and short range at
       -28 dBm, the LNA's second cascode reaches 1.5011 V.
     - serious
     - The chain adds two 2.5 ns short-range runs with the LO at 76 and 81 GHz, and the LNA's
       cascode bases move from 52% to 54% of its rail. Three attempts at a short-range gain
       step in the LNA were dropped, because their ratio moved 0.8 to 1.6 dB over the corners
       (doc/notes/band_edge_vce.md).
     - vce_max at every corner on all four chain runs, and the band-edge columns of
       ``make crossed``.
   * - F4
     - The extracted chain took about 9 CPU minutes at tt, and with the model and its fault
       CI would need about 220 CPU minutes.
     - serious
     - The chain's step control lets its 0.4 ps maximum step set every step, so no point is
       rejected, and the core's DC sinks have fewer, longer fingers (68 extracted MOS fingers
       in place of 120). The runs that need no length were then shortened: the short-range
       chain run and every core run to 2.5 ns, the step's settling to 2 ns, and the offset
       bench to 5 ns. CI fell from 158.3 to 116.3 CPU minutes, still over the 90 aimed at
       before the model (signoff/pending).
     - the CPU time of every bench, recorded from the .ci/run in doc/notes/run_times.md.
   * - N1
     - A split of the step at the quad's emitters cannot carry the LO-on step, and a direct
       50 MHz run takes 25 ns in each range.
     - serious
     - The step is split in IF frequency: the whole chain's LO-on step at 200 MHz IF, carried
       to 50 MHz by the held IF part's ratio between the ranges at both frequencies.
     - ``make step-direct`` (N2).
   * - N2
     - The split would be validated where the row is not tight.
     - serious
     - The split is compared with direct 50 MHz runs at tt, ss_hot and ff_cold, and stands only
       within 0.1 dB.
     - ``make step-direct``, recorded in doc/notes/range_step.md.
   * - N3
     - Re-centring cannot fit the step, whose spread at the locked corners was 3.79 dB against
       the row's 4 dB.
     - serious
     - The spread was traced to its terms (the HBT corner through fT, not re; the short pair's
       density), and narrowed by the short pair's base resistors. The short pair stays at Nx=1,
       because Nx=2 widened the spread.
     - range_step at every corner and crossing (``make crossed``).
   * - N4
     - The CPU targets did not add up with the model and its fault.
     - serious
     - A CPU budget for every bench, measured from ngspice's own statistics before the cut.
       Chain, offset and step still miss theirs (38.9, 24.9 and 24.9 CPU minutes against 20,
       20 and 16), and reltol 1e-3 was timed and not taken.
     - the CPU times of the .ci/run in doc/notes/run_times.md.
   * - N5
     - No bench in CI checks the LNA at the band edges.
     - serious
     - The chain's two band-edge runs print vce_max_v, which the vce_max row judges.
     - vce_max at every corner.
   * - N6
     - The budget gave the whole step to the IF amplifier, while the string gives it about
       8.5 dB and the RF pairs the rest.
     - minor
     - The step bench prints its parts.
     - the step bench's printed parts at every corner.
   * - N7
     - The model would take the short-range pair's large-signal parameters with the quad held.
     - minor
     - The held-quad curves are shown against the LO-on chain at ff_cold: 0.41 dB of model
       compression at -28 dBm against 0.28 dB from the short-range chain with the LO running,
       so the held runs are 0.13 dB pessimistic (note "Model bench").
     - the comparison in doc/notes/model.md, run outside CI.
   * - P1
     - The datasheet gave no short-range input limit, though -24 dBm takes an HBT to 1.5 V at
       ff_cold, and left conversion gain undefined.
     - minor
     - Input specified to -28 dBm, gain stated as a voltage gain.
     - vce_max, ``make compression``.
   * - P2
     - Each NMOS of the core had one substrate tie at a corner, so parts of the long sinks and
       tails lay over 20 um from any tie, against latch-up rule LU.b.
     - serious
     - A tie strip along the whole active of every NMOS, and a ring on the three widest. No
       part of the N+ Activ is more than about 9.8 um from a tie.
     - none in CI, because the kit's deck judges LU.b on whole Activ shapes. The distance was
       measured once outside the repository (doc/notes/layout_drawing.md).

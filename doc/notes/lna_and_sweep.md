# LNA, balun and device tables, first cut

The figures below are schematic, from scratch decks and single `signoff sim` runs of the
sparam and noise benches while the LNA and balun were sized, except where a run is named.

- **Collector current read wrong.** The first sweep deck read the VCE source's current,
  which holds the base current too. The collector supply now follows the emitter through a
  controlled source, and the collector current is read from the collector's own feed.
- **One frequency point.** `.sp lin 2` returned a single point. The sweep uses `lin 3`.
- **NFmin at the wrong temperature.** The noise parameters of `.sp` are referred to the
  circuit's temperature. The sweep rescales F - 1 by T/290. A `.noise` run of the Nx=7
  device at 2.39 mA with its optimum source gave 1.969 dB, where the table gives 1.915 dB at
  300 K and 1.969 dB at 290 K.
- **Port source stops .noise.** An ngspice port source in a `.noise` deck aborts the run.
  The noise decks use an ordinary source with a resistor.
- **Balun output shorted.** Capacitor sizes were scaled by 1e6 in the tuning script. Fixed
  there before any size was committed.
- **Gain too sensitive.** The first tuning gave a high-Q output whose gain moved 1 to 3 dB for
  a few femtofarads. A 480 ohm rppd now damps the first load, coil and capacitor ranges were
  narrowed, the second base coil was removed, and the tuning was repeated with doubled wire
  estimates.
- **Balun gain 3 dB high.** A test current at half scale overstated the available gain. The
  corrected value at tt is 18.0 dB for LNA and balun.

Open after the first cut:

- The LNA and balun gain spanned 18.2 dB at ss_hot to 26.1 dB at ff_cold (sparam bench, first
  whole run at commit 341be8c). The second pass below narrowed it to 20.2 to 25.8 dB.
  A bias current that rises with temperature would narrow this.
- S11 at ff_cold (-11.65 dB at 341be8c, -11.89 dB after the second pass) has the least margin, and it depends on the mixer's input
  impedance, which extraction will move.

## Second pass at the corners

The first whole run at the four corners (commit 341be8c) missed two rows: the DSB noise
figure at ss_hot (11.32 dB, LNA and balun available gain 10.7 dB) and the largest VCE at
ff_cold (1.524 V on the second cascode in the short-range run). Attempts A to D were scratch
decks with the noise bench's own arithmetic at tt and ss_hot. Attempt E was run through the
sparam and noise benches at every corner and the chain bench at ff_cold, ss_cold and ss_hot.

| Attempt | Change | Result |
|---|---|---|
| A | step-up balun (primary 130 pH, secondary halves 160 pH) | noise bench 7.85 dB at ss_hot, but LNA and balun gain 13.9 dB at ss_hot and 31.1 dB at ff_cold, band tilted 2.7 dB; rejected |
| B | balun and second load coil tuned with the tt gain held to 24 dB and a flat band | 11.0 to 11.9 dB at ss_hot; rejected |
| C | 3 mA bleeder divider on the local rail | largest VCE at ff_cold 1.48 to 1.44 V in a scratch transient, noise figure unchanged |
| D | stage current that rises where beta falls | 10.3 dB at ss_hot |
| E | C and D together, rail drop 136 ohm, level feed 12 kohm, second load coil 196 pH | 9.85 dB at ss_hot, VCE 1.443 V at ff_cold; kept |

- The reference's base feed (81 kohm) is now above seven stage feeds, so the stage current
  rises where beta is low: stage 1 runs 3.0 mA at tt, 3.6 mA at ss_hot, 3.0 mA at ss_cold and
  2.5 mA at ff_cold, each within 0.02 dB of its corner's minimum noise measure in the tables.
- The level device starved at 125 C, where the cascode base currents took its 50 uA. Its feed
  now carries 100 uA.
- One variant stopped at ff_cold with 'temperature limiting function received NaN' in the
  operating point, while its neighbours converged.
- The LNA takes 9.5 mA at tt. The gain lost from tt to ss_hot is 4.2 dB against the plan's
  3 dB.

## Open on the noise bench

The noise bench refers the back end through the balun's open-circuit voltage and its output
resistance at 77 GHz, and takes the back end's noise at 10 MHz from a resistive source. At
77 GHz the mixer input (about 30 - j135 ohm at tt) partly resonates with the balun output
(about 11 + j64 ohm), so the RF pair sees more voltage than the open-circuit figure, and the
IF-side noise is referred through that drive. A scratch estimate that does so (a 77 GHz
.noise with the quad current sensed, not committed) gave 4.3 dB at tt and 7.8 dB at ss_hot
with the current cells, where the bench gives 5.45 and 9.85 dB. The bench is kept as it is,
on the pessimistic side, until a bench that refers the back end at 77 GHz replaces it.

# LNA, balun and device tables, first cut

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

- The LNA and balun gain spans 18.2 dB at ss_hot to 26.1 dB at ff_cold (sparam bench).
  A bias current that rises with temperature would narrow this.
- S11 at ff_cold (-11.65 dB) has the least margin, and it depends on the mixer's input
  impedance, which extraction will move.

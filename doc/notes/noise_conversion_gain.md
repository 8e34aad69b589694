# Back-end noise referred to the real conversion gain

The noise bench refers the back end (mixer_lo and if_amp) to the conversion gain that it
really gives with the LO on at that corner, not to the ideal 2 (2/pi)^2 of the held gain.
A .noise analysis cannot run with the quad switching, so the bench keeps the held run for
the noise and adds one short transient for the gain.

## Method

- The held deck is unchanged: .noise at 10 MHz with the quad held by 0.6 V through 50 ohm,
  the RF pair driven from the balun's output resistance (half a side), the IF amplifier in
  long range with 10 kohm and 2 pF a side. It also takes the AC gain at 250 MHz.
- The converting deck has the same source, core, IF amplifier and load, with the LO at 0 dBm
  from 100 ohm differential at 77 GHz through the LO buffer, and a 10 mV RF tone at
  77.25 GHz. It runs 8 ns and fits the 250 MHz IF over the last 4 ns, which hold one IF
  period and 308 LO periods.
- The switching efficiency is the conversion gain over the held gain, both at 250 MHz, so
  the IF amplifier's roll-off cancels. Ideal switching gives 2/pi.
- The back end's DSB noise factor is the held factor over 2 efficiency^2.

The output noise is still that of the held quad. This counts the RF pair, the loads and the
IF amplifier in full, which is slightly pessimistic for the RF pair while the quad is in
transition, and it leaves out the quad's own noise during transitions. The back end is still
referred through the balun's output resistance, not through its 77 GHz impedance, which
stays on the pessimistic side (see "Open on the noise bench" in the note on the LNA, balun
and device tables).

We checked the method at tt. A scratch copy of the bench with a 100 MHz IF and a 10 ns
window (14 ns in all) gave an efficiency of 0.5927 against 0.5920 at 250 MHz, so the IF
choice and the settling time do not move the result.

## Results

All figures are schematic. The old figures come from
`signoff sim signoff/bermix.toml noise --corner tt,ss_hot,ss_cold,ff_cold -j 1` on commit
d2f1043 (held gain with 2 (2/pi)^2), and the new ones from the same command on commit 24aa81a.
The LNA's NF and available gain did not change.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Held gain at 10 MHz (dB) | 23.33 | 22.83 | 23.60 | 23.62 |
| Held gain at 250 MHz (dB) | 20.60 | 16.99 | 21.08 | 22.91 |
| Conversion gain at 250 MHz, LO on (dB) | 16.04 | 11.56 | 16.34 | 18.71 |
| Switching efficiency (ideal 0.637) | 0.592 | 0.535 | 0.579 | 0.617 |
| LO at the quad bases, differential amplitude (V) | 0.586 | 0.467 | 0.582 | 0.622 |
| Back end DSB NF, old (dB) | 19.22 | 19.69 | 16.38 | 18.57 |
| Back end DSB NF, new (dB) | 19.85 | 21.20 | 17.20 | 18.85 |
| nf_dsb_db, old (dB) | 5.45 | 9.84 | 4.72 | 3.16 |
| nf_dsb_db, new (dB) | 5.68 | 10.77 | 4.95 | 3.22 |

- At ss_hot the LO is weakest, and the back end loses 1.5 dB against ideal switching. The
  noise figure of 10.77 dB missed the specification's 10 dB row on the first cut's cells. The
  next cut meets it (below).
- The back end's 16 dB floor is missed at every corner by 1.2 to 5.2 dB.
- The bench took 2 min 3 s and 3 min 0 s of CPU for the four corners in the two runs above,
  31 to 45 s a corner with two other simulations on the machine. The old bench took 6 s for
  the four corners, so nearly all of it is the converting transient.

## With the drawn core

The same bench ran once at tt on the extraction of mixer_lo, in a scratch merge of commit
50245f1 with the drawn core (947fd44), as `signoff sim signoff/bermix.toml noise --corner tt`.
The extraction's wire capacitance leaves 0.431 V of LO at the quad against 0.586 V on the
schematic. The switching efficiency falls to 0.572, the back end's DSB figure rises to
20.15 dB, and nf_dsb_db reads 5.80 dB. The run took 70 s of CPU with two other simulations
on the machine. ss_hot was not run on the extraction.

The .ci/run on a clean clone of commit 3e92e19 (next cut, LO buffer resized for the extraction)
gives, on the extraction at tt, ss_hot, ss_cold and ff_cold: switching efficiencies of 0.595,
0.531, 0.571 and 0.618, back-end DSB figures of 16.49, 17.42, 14.26 and 15.83 dB, and nf_dsb_db
of 4.66, 8.37, 4.24 and 3.02 dB.

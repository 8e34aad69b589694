# LO swing on the extracted core

The first extraction of mixer_lo cost the LO about a quarter of its swing at the quad bases:
0.428 V differential amplitude at tt and 77 GHz, against 0.587 V on the schematic, and 0.328 V
at ss_hot. The wiring puts about 15 fF on each pair base, 7.5 fF on each pair collector, 12 fF
on each follower emitter and 14 fF on each quad base, and the bottom plate of each 18 by 18 um
coupling capacitor adds about 8 fF on the quad side. At ss_hot the weak LO cost conversion gain
and, through the LO-on referral of the noise bench, noise figure.

## What changed in lo_buffer

- Followers of Nx=4 at 6 mA each (Nx=3 at 4 mA before), for a lower output impedance into the
  quad-base wiring. The isolation resistors in front of their sinks went from 250 to 175 ohm to
  keep about 1 V across them at 6 mA, so the sinks stay saturated at ss_cold.
- A pair of Nx=3 at 8.8 mA into 115 ohm loads (Nx=2 at 8 mA into 74 ohm before). The larger
  collector swing is what reaches the quad. The tap drop rose from about 0.3 to 0.5 V to hold
  the pair's VCE, and the rail drop from 40 to 45 ohm, because the follower's VCE peaks in the
  first LO cycle about 0.2 V above its steady swing.
- 72 ohm terminations a side (50 ohm before). The pair's capacitive input sets the LO port's
  match, and the higher value gives the pair about 10% more LO on the extraction.
- The tail and follower sinks keep about 50 um a finger (16 and 12 fingers).

lo_buffer now draws about 21 mA at tt (16.7 mA before).

## Attempts

Scratch runs of the core bench on the extraction, with the first-cut mixer, at the three
commits of the LO buffer on its own branch (6edcc9a, 7b04173, db35269). Each figure is the LO
swing at 77 GHz at the quad bases, with the largest HBT VCE of the core bench.

| Attempt | Change | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 1 | followers Nx=4 at 6 mA, pair Nx=3, 75 ohm terminations, 20 ohm rail drop | 0.505 V | not run | 0.476 V | 0.543 V |
| 2 | pair 8.8 mA into 88 ohm, tap and rail drops moved with it | 0.553 V | 0.432 V | 0.515 V | 0.602 V |
| 3 | 115 ohm loads with a 0.5 V tap drop, 45 ohm rail drop | 0.574 V | 0.440 V | 0.529 V | 0.635 V |

Attempt 3 gave a largest core VCE of 1.442 V at ss_cold and 1.394 V at ff_cold. The 45 ohm rail
drop came from attempt 3's first try, which reached 1.448 V at ff_cold on the follower's first
LO cycle.

## Result

From `signoff sim signoff/mixer_lo.toml core --corner ss_hot,ff_cold,ss_cold,tt -j 4` on commit
3e92e19 (extraction, next-cut mixer and IF amplifier):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LO swing at 76 GHz (V) | 0.542 | 0.435 | 0.520 | 0.603 |
| LO swing at 77 GHz (V) | 0.549 | 0.427 | 0.513 | 0.607 |
| LO swing at 81 GHz (V) | 0.519 | 0.396 | 0.493 | 0.525 |
| Largest HBT VCE of the core (V) | 1.355 | 1.346 | 1.442 | 1.392 |

- The goal of 0.45 V at ss_hot is missed: 0.427 V at 77 GHz and 0.396 V at 81 GHz are the best
  reached in three attempts. More follower current would cost power and follower VCE at
  ff_cold.
- The noise bench at ss_hot on the same commit gives a switching efficiency of 0.531 (0.485
  before the change) and nf_dsb_db of 8.37 dB (8.73 dB before), from
  `signoff sim signoff/bermix.toml noise --corner ss_hot,tt -j 2`.
- The cell grew to 138.8 by 268.9 um (37,319 um2) with the larger followers and sinks. It stays
  clean in DRC and matches in LVS (`signoff run signoff/mixer_lo.toml --only lock,drc,lvs,pex`
  on 3e92e19).

# Stability bench at ff, 3.63 V and 125 C

The stability bench lost its operating point at one of the twenty crossed combinations, ff
process with bcs passives at 3.63 V and 125 C. The log read "The temperature limiting function
received NaN", then dynamic gmin, true gmin and source stepping failed, and "Error: Transient op
failed, timestep too small" ended the run. The other nineteen converged. All runs here simulate
mixer_lo as its extraction and bias and if_amp as schematics.

## Cause and fix

The deck already kept 1 Gohm from every node to ground (`.options rshunt=1e9`), the aid that
mended the step and sparam benches at the same combination. It also gave 36 starting values
(`.nodeset`) to the IF amplifier and bias nodes of both channels, most of them written as
offsets from vdd. From those values the first Newton iterations at 125 C sent an HBT's self-heating to NaN,
and no stepping recovered. A scratch copy of the failing run deck without the `.nodeset` lines
converged in 12 s through dynamic gmin stepping, with the NaN message printed once on the way.

The deck now carries no starting values and keeps rshunt (commit c1c6a67). Which of the starting
values was at fault was not searched for, because none is needed at any combination.

## Runs

Before the fix, on bb92bbf, and after it, on c1c6a67, with
`signoff sim signoff/bermix.toml stability --corner tt,ss_hot,ss_cold,ff_cold -j 2` at the four
locked corners. The margins did not move in any printed digit:

| Corner | pm_long_deg | pm_short_deg | pm_cm_deg | gm_short_db |
|---|---|---|---|---|
| tt | 72.308 | 70.358 | 68.262 | 12.458 |
| ss_hot | 77.872 | 69.416 | 69.647 | 11.993 |
| ss_cold | 73.108 | 63.156 | 70.186 | 10.299 |
| ff_cold | 66.332 | 65.285 | 66.724 | 13.081 |

At the twenty crossed combinations, with
`signoff sim crossed/crossed.toml stability --corner tt,ss_hot,ff_cold,ss_passive_bcs,ff_passive_wcs --at vdd=2.97,3.63 --at temp=-40,125 -j 2`,
the nineteen that converged before gave the same margins after, and the failing one now gives
pm_long_deg 71.491, pm_short_deg 71.107 and pm_cm_deg 66.249. signoff's rows read on c1c6a67:

| Row | Worst | Where |
|---|---|---|
| pm_long | 65.934 deg | ff_cold, 2.97 V, -40 C |
| pm_short | 57.863 deg | ss_passive_bcs, 2.97 V, -40 C |
| pm_cm | 65.996 deg | ff_cold, 2.97 V, 125 C |

Every margin meets the 55 degree row. The short-range margin at ss with bcs passives, 2.97 V
and -40 C stays 0.14 degrees under the 58 degree design target, as it was before the fix.

The start-up bench carries the same starting values and converged at all twenty combinations on
bb92bbf, whose cells and start-up deck c1c6a67 keeps (`signoff sim crossed/crossed.toml startup`
with the same corners and values), with
cm_error_mv of 4.8e-7 mV at worst against the 50 mV row.

## Run times

With two runs at once, the twenty stability runs took 129 s of wall time and 245 s of CPU time
(about 12 s a run), and the twenty start-up runs 228 s of wall time and 431 s of CPU time
(about 22 s a run). The failing run had taken 222 s before it stopped.

## The same failure with the ratio current

After the bias cell gained the ratio current of the back end (commit 8cbc434 and those after it),
`make crossed` on 3654ab2 lost the stability bench's operating point again at ff with bcs passives,
3.63 V and 125 C, with the same log: the NaN message, failed gmin and source stepping, and
"Transient op failed, timestep too small". The other nineteen combinations converged.

Cause: the added ratio current (stacked HBT diodes and a Widlar pair with NMOS cascodes) gives
gmin stepping a harder start from the default gmin, as it did in the step and start-up benches.
Fix (commit f8c8e89): the deck's gmin is ten times the default (`.options gmin=1e-10`), as the
step and start-up benches have. With it the failing run converged in 32 s and gives pm_long_deg
71.983, pm_short_deg 67.353 and pm_cm_deg 76.161 (`signoff sim crossed/crossed.toml stability
--corner ff_cold --at temp=125 --at vdd=3.63`). At tt, 2.97 V and -40 C the margins before and
after are equal in every printed digit (68.686, 64.886 and 77.949 degrees). The margins at all
twenty combinations are in the crossed table (doc/notes/crossed.md).

# Operating point lost at 3.63 V and 125 C

The chain was run once at every crossed corner on the cells of commit d2f1043, with
`signoff sim crossed/crossed.toml chain --corner ff_cold,ss_hot,tt,ss_passive_bcs,ff_passive_wcs --at vdd=2.97,3.63 --at temp=-40,125 -j 2`
(crossed/crossed.toml as committed in 084784e). All figures are schematic. Of the 20 runs,
two lost their operating point:

| Process, passives | vdd (V) | temp (C) | Log |
|---|---|---|---|
| tt, typical | 3.63 | 125 | The temperature limiting function received NaN. Dynamic gmin, true gmin and source stepping failed. Error: Transient op failed, timestep too small. |
| ff, bcs | 3.63 | 125 | the same |

The same corners at 2.97 V, and ss at 3.63 V and 125 C, converged. The NaN comes from an
HBT's self-heating while gmin or the sources are stepped, and once it appears no stepping
recovers.

## What was tried

Scratch decks in /tmp (not committed) ran the operating point alone from the failing run
decks:

- 1 Gohm from every node to ground (`.options rshunt=1e9`) converged at ff, 3.63 V, 125 C,
  but not at tt, 3.63 V, 125 C. It is therefore not a fix for the chain.
- Starting values for every node (`.nodeset`, about 210 of them) taken from the same deck's
  operating point at 27 C converged at both failing combinations: at tt through true gmin
  stepping, at ff through dynamic gmin stepping. Only the operating point was run, not the
  transients that follow it.
- The offset bench met the same symptom at tt, 3.3 V, 27 C in one mismatch sample of 20
  (sample 10). There rshunt alone converged, and the offset bench now carries it.

## How it was mended

- The chain's command bench now runs the same circuit's operating point at 27 C first and
  gives every node of that solution to the corner's run as a starting value (`.nodeset`).
  Single runs of the chain at tt and at ff_cold, both moved to 3.63 V and 125 C, converged on
  the schematic before the change was committed (commit 0d76eec carries it).
- `make crossed` on commit 3e92e19, with the next cut and the drawn core's extraction, then
  ran the chain at all 20 combinations. The sparam and step benches lost their operating
  point at ff, 3.63 V and 125 C with the same NaN, where their own decks had no aid. Both
  decks now keep 1 Gohm from every node to ground (`.options rshunt=1e9`), and
  `signoff sim signoff/bermix.toml sparam --corner ff_cold,tt --at temp=125 --at vdd=3.63`
  and the same for step converged on commit 75328c2 (extraction), with S11 of -13.58 and
  -15.34 dB and a range step of 15.65 and 15.67 dB.
- What the same crossed run found beyond the operating point is in the crossed-corner table
  and in signoff/pending.

## Other figures of the first run

- The largest VCE reached 1.498 V at ff with wcs passives, 3.63 V and -40 C, and 1.472 V at
  2.97 V, against the 1.5 V row and the 1.35 V design target.
- The long-range gain fell to 33.0 dB at ss with bcs passives and 125 C (LO at the quad
  0.388 V), the lowest of the 18 that ran, against 37.0 dB at ss_hot's own passives.
- The lowest DC VCE of any HBT stayed between 0.61 and 0.78 V at every combination, under
  the 0.85 V design floor (the RF pair).
- The run took 27 min 26 s of wall time and 54 CPU minutes, two simulations at once.

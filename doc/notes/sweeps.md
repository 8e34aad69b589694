# Compression and crossed-corner sweeps

Two make targets run sweeps that are too long for CI and write generated tables to
doc/notes/. Each calls `signoff sim` once a bench, with every corner and `--at` value in one
call, and lets signoff run the simulations side by side (`-j`).

| Target | Runs | Simulations at once | Table |
|---|---|---|---|
| `make compression` | chain in short range for 15 ns, long-range run off, at -40, -28 and -24 dBm, at tt, ss_hot, ss_cold and ff_cold (12 runs) | 2 | doc/notes/compression.md |
| `make crossed` | sparam, step and chain at five process and passive corners, 2.97 and 3.63 V, -40 and 125 C (60 runs) | 3 | doc/notes/crossed.md |

Both sweeps are bounded by their count of runs, not by a clock. bermix/crossed.py refuses a
plan of more runs than `--max-runs` (60 by default), and each run is stopped by its bench's
own `minutes` in signoff/bermix.toml (10 for the chain). A failed run is written into the
table with the cause and the first error line of its log. The scripts judge no limit; they
copy signoff's own row lines under the table.

## Passive corners against transistors

`--at` takes numbers only, so it can move the supply and the temperature but not the
resistor, capacitor or HBT libraries. crossed/crossed.toml includes signoff/bermix.toml and
adds two corners, ss_passive_bcs (ss MOS, wcs HBT, bcs resistors and capacitors) and
ff_passive_wcs (ff MOS, bcs HBT, wcs resistors and capacitors). Included files add up, so
the configuration keeps every bench, cell and row of the project, and `signoff validate`
accepts it. It stays outside signoff/, because CI runs every configuration there. The two
process corners of signoff/bermix.toml with their own passives (ss_hot and ff_cold) and tt
give the other three corners, and `--at vdd=2.97,3.63 --at temp=-40,125` overrides their
supply and temperature.

## Compression

The chain's command bench takes short_dbm, short_ns and long through `--at`. With 15 ns or
more in short range it prints cg_short_db, the short-range gain fitted over the last 10 ns.
On a chain that ignores these parameters every corner is written as failed (no
cg_short_db).

## What the tables show

Both tables of doc/notes/ come from commit 3e92e19 (next cut, drawn core simulated as its
extraction), run side by side after one `make gds` with the targets' own commands
(`python3 -m bermix.crossed --jobs 3` and `python3 -m bermix.compression --jobs 2`).

- Compression at -28 dBm is 0.38, 0.18, 0.49 and 0.48 dB at tt, ss_hot, ss_cold and ff_cold,
  and at -24 dBm 1.32, 0.50, 1.59 and 1.63 dB. Interpolated, the transistors' P1dB in short
  range is near -25.4 dBm at tt, -26.1 dBm at ss_cold and -26.2 dBm at ff_cold, above the
  specification's -28 dBm and under the budget's -24 dBm floor.
- At -24 dBm the largest VCE is 1.527 V at ff_cold, over the 1.5 V of the specification. At
  -28 dBm, the level of the vce_max row, it stays at 1.44 V or less.
- The chain converges at all 20 crossed combinations. The sparam and step decks lost their
  operating point at ff, 3.63 V and 125 C, and were mended after this run (see the note on
  the operating point lost at 3.63 V and 125 C).
- ff with wcs passives drives the RF pair to 1.555 V collector to emitter at 3.63 V and
  -40 C, and 1.549 V at 125 C, in the chain's short-range run at -28 dBm, over the 1.5 V of
  the specification. Its DC VCE there is 1.03 V, and the larger LNA gain and LO swing of
  that crossing add the rest. It is not mended, and signoff/pending lists it.
- ss with bcs passives gives the lowest long-range gain, 31.2 dB at 2.97 V and 125 C.

## Run times

| Target | Where it ran | Wall time | CPU time |
|---|---|---|---|
| `make crossed` | commit 3e92e19, extracted mixer_lo, beside the compression sweep and a CI run | 43 min 16 s | 115 min 9 s |
| `make compression` | commit 3e92e19, extracted mixer_lo, beside the crossed sweep | 24 min 47 s | 45 min 23 s |
| `make crossed` (first table) | commit 50245f1, schematic | 18 min 28 s | 51 min 56 s |

Of the crossed sweep on the extraction, the 40 sparam and step runs take a few CPU minutes
and the 20 chain runs the rest, about 5.5 CPU minutes each.

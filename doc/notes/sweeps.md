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

## What the first tables show

- Compression at -28 dBm reaches 0.86 dB at ss_cold and 1.17 dB at ff_cold, against about
  0.4 dB for the -24 dBm P1dB floor of the budget. At ff_cold the transistors' P1dB is
  below -28 dBm.
- At -24 dBm the largest VCE is 1.528 V at ss_cold and 1.536 V at ff_cold, over the 1.5 V
  row. At -28 dBm it stays at 1.424 V or less.
- The crossed sweep loses the chain's operating point at 3.63 V and 125 C on tt and on ff
  with bcs passives. The other 58 runs converge (see the note on the operating point lost at
  3.63 V and 125 C).
- ff with wcs passives gives the largest VCE of the crossed sweep, 1.498 V at 3.63 V and
  -40 C, and the worst S11, -11.43 dB.

## Run times

| Target | Where it ran | Wall time | CPU time |
|---|---|---|---|
| `make crossed` | commit 50245f1, schematic | 18 min 28 s | 51 min 56 s |
| `make compression` | scratch merge dc68d0d of 50245f1 with 947fd44, extracted mixer_lo | 18 min 2 s | 33 min 37 s |

Of the crossed sweep, the 40 sparam and step runs take about 2 CPU minutes and the 20 chain
runs the rest, about 2.5 CPU minutes each. The compression table of doc/notes/compression.md
was made in the scratch merge, because the chain's `--at` parameters are not on this
commit's chain bench. There mixer_lo was simulated as its extraction (signoff names only the
other four cells as schematic), about 2.8 CPU minutes a 15 ns run.

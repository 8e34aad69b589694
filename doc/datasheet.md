# BERMIX datasheet

BERMIX is one receive channel of a 76 to 81 GHz FMCW radar in IHP SG13G2. A two-stage npn13G2
cascode LNA takes the antenna signal from a 50 ohm port, a lumped balun turns it differential,
and a double-balanced Gilbert mixer, driven by an HBT LO buffer, converts it to an IF of 1 to
100 MHz. A fully differential sg13_hv amplifier with resistive feedback gives the IF gain, and
the RANGE pin switches the channel between a long-range and a short-range gain. The channel runs
from one supply of 2.97 to 3.63 V from -40 to 125 C, and every bias current is mirrored from a
50 uA reference. The LO buffer and the mixer form the drawn core mixer_lo. The LNA, balun, IF
amplifier and bias are schematics, and every coil is a lumped model with a Q of 15.

```
             +-----+   +-------+   +--------+   +---------+
 RFIN  ----->| lna |-->| balun |==>| mixer  |==>| if_amp  |==> IFP, IFN
  50 ohm     +-----+   +-------+   |  quad  |   |  RANGE  |    10k diff, 2 pF each
 LOP, LON ===>[ lo_buffer ]=======>|  bases |   +---------+
  100 ohm                          +--------+
             drawn core mixer_lo: lo_buffer and mixer
 IREF ----> bias ----> ib_lna  ib_lo  ib_mix  ib_if
```

## Pins

The top level is the subcircuit `bermix` (cells/bermix.spice), with its ports in this order.

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF from a 50 ohm port, 76 to 81 GHz, DC-blocked on chip |
| LOP, LON | input | LO from a 100 ohm differential source, 76 to 81 GHz, DC-blocked and terminated on chip |
| IFP, IFN | output | IF, 1 to 100 MHz, DC-coupled, common mode near vdd/2 |
| RANGE | input | 3.3 V CMOS level with a weak pull-up, high or open for long range, low for short range |
| IREF | input | 50 uA sourced into a diode-connected sg13_hv NMOS |
| VDD, VSS | supply | supply and ground |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 2.97 to 3.63 V (3.3 V typical) |
| Temperature | -40 to 125 C |
| LO | 0 dBm available, differential from 100 ohm, 76 to 81 GHz |
| RF source | 50 ohm |
| RF input, short range | -28 dBm at most (largest VCE 1.449 V at ff_cold). At -24 dBm the largest VCE reaches the 1.5 V limit at ff_cold |
| Reference current | 50 uA |
| IF load | 10 kohm differential and 2 pF from each output to ground |
| HBT collector-emitter voltage | 1.5 V at most on every npn13G2, binding at 3.63 V and -40 C |

The channel is verified at four locked corners.

| Corner | Process | Passives and HBT | Supply | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 27 C |
| ss_hot | ss | wcs | 2.97 V | 125 C |
| ss_cold | ss | wcs | 2.97 V | -40 C |
| ff_cold | ff | bcs | 3.63 V | -40 C |

## Sources of the figures

Unless a row says otherwise, a figure comes from the `signoff run` of each configuration that
.ci/run made on a clean clone of commit 0ab8d22 (19 min 59 s of wall time and 99.5 CPU minutes
on 8 cores, both configurations side by side). Its figures equal those of the .ci/run of 08cfa88,
whose model bench folders the model plots read, except the mismatch offset. There the drawn core mixer_lo was simulated as
its Magic extraction (capacitance only) and lna, balun, if_amp and bias as schematics with
estimated wire loads. This mix is written "extracted core" below. signoff's own table calls every
such row "schematic", because the blocks around the core are. That run met every row of both
configurations (mixer_lo SIGNOFF PASS) and ended in SIGNOFF OPEN for bermix only because the
model's planted fault was not caught at every corner (Open items).

## Specification rows

Typical is the tt corner, and minimum and maximum are taken over the four locked corners.

| Row | Limit | Minimum | Typical | Maximum | Source | Run |
|---|---|---|---|---|---|---|
| Conversion gain, long range, 77.1 GHz RF, 77 GHz LO, 100 MHz IF (dB), chain_typical and cg_long | 28 min | 32.72 (ss_hot) | 39.02 | 43.29 (ff_cold) | extracted core | chain |
| Range step at 50 MHz IF, LO running (dB), range_step | 14 to 18 | 14.77 (ss_hot) | 16.24 | 17.23 (ff_cold) | extracted core | step |
| S11, worst from 76 to 81 GHz (dB), s11 | -8 max | -13.78 (ss_hot) | -12.37 | -11.05 (ff_cold) | extracted core as the RF pair's load | sparam |
| S11, stretch (dB), s11_stretch | -10 max | -13.78 | -12.37 | -11.05 | same | sparam |
| DSB noise figure at 77 GHz, estimate (dB), nf_dsb | 10 max | 2.84 (ff_cold) | 4.68 | 7.99 (ss_hot) | extracted core, Friis estimate from .noise | noise |
| DSB noise figure at tt, stretch, estimate (dB), nf_dsb_stretch | 8 max at tt | | 4.68 | | same | noise |
| Input 1 dB compression, short range (dBm), p1db_short | -28 min | -24.76 (ff_cold) | -20.60 | -15.79 (ss_hot) | model, parameters from block runs of the extracted core | model |
| Phase margin, long range (deg), pm_long | 55 min | 65.7 (ff_cold) | 72.9 | 79.5 (ss_hot) | extracted core | stability |
| Phase margin, short range (deg), pm_short | 55 min | 61.0 (ff_cold) | 68.0 | 73.7 (ss_hot) | extracted core | stability |
| Phase margin, common mode (deg), pm_cm | 55 min | 75.2 (ff_cold) | 78.3 | 81.1 (ss_hot) | extracted core | stability |
| Supply power (mW), power | 175 max at tt | 132.9 (ss_cold) | 166.7 | 187.1 (ff_cold) | extracted core | chain |
| Largest HBT VCE of the chain, four runs (V), vce_max | 1.5 max | 1.301 (ss_hot) | 1.342 | 1.449 (ff_cold) | extracted core | chain |
| Largest HBT VCE of the core (V), core_vce_max | 1.5 max | 1.300 (ss_hot) | 1.339 | 1.410 (ss_cold) | extracted core | core |
| Model against transistors, long-range gain (dB), model_agreement | 1 max | 0.22 (ss_hot) | 0.49 | 0.62 (ss_cold) | model against the extracted core | model |
| IF output DC offset from mismatch, sigma of 20 samples at tt (mV), if_offset | reported | | 22.1 | | extracted core | offset |

Conversion gain and the range step are voltage gains, from the RF amplitude that the 50 ohm
source delivers into a matched load to the differential IF amplitude.

Supply power is judged at tt alone. The figures at the other corners are reported. The VCE of
the chain is the largest of its four runs: long range at -40 dBm, and short range at -28 dBm with
the LO at 77, 76 and 81 GHz. The core bench drives the core from RFIN at -28 dBm with the LO at 76,
77 and 81 GHz.

| Model figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Short-range input P1dB (dBm) | -20.60 | -15.79 | -19.98 | -24.76 |
| Long-range conversion gain, model and chain transient (dB) | 39.51, 39.01 | 32.93, 32.72 | 37.60, 36.98 | 43.50, 43.29 |
| Range step at 50 MHz, model (dB) | 17.01 | 15.64 | 16.55 | 17.57 |
| DSB noise figure, model (dB) | 4.54 | 7.71 | 4.67 | 2.76 |
| IF roll-off at 100 MHz, long and short range (dB) | -1.22, -0.32 | -2.19, -0.86 | -1.29, -0.41 | -0.67, -0.10 |

The model's step sits 0.35 to 0.87 dB above the step bench's LO-on step, because it multiplies
held AC gains of the LNA and balun in each range with the LO-on mixer gains; the row is judged on
the step bench. The model is described in the model note.

The project adds rows of its own, from the same run:

| Row | Limit | Minimum | Typical | Maximum | Source |
|---|---|---|---|---|---|
| LNA and balun gain from 76 to 81 GHz against 77 GHz (dB), band_flatness | -3 min | -0.56 (ss_hot) | -0.21 | -0.12 (ss_cold) | extracted core as load |
| Worst long-range gain plus worst band flatness (dB), goal | 28 min | 32.16 over all corners | | | extracted core |
| IF common mode after a supply ramp, against the operating point (mV), if_startup | 50 max | under 0.001 | under 0.001 | under 0.001 | extracted core |
| IF output DC offset from mismatch, mean of 20 samples at tt (mV), if_offset_mean | reported | | -7.8 | | extracted core |

## Crossed corners

The rows hold at every corner of process, supply and temperature, so `make crossed` runs every
bench that a row judges at 20 combinations: tt, ss and ff with typical, wcs or bcs passives as at
the locked corners, ss with bcs passives, and ff with wcs passives, each at 2.97 and 3.63 V and at
-40 and 125 C. Its whole run on 67866a7 (extracted core, doc/notes/crossed.md) has the circuit of
the final CI run, and every row is met at every combination that it judges.

| Row | Worst over the crossings | Where |
|---|---|---|
| Conversion gain, long range (dB) | 32.15 | ss with bcs passives, 2.97 V, 125 C |
| Range step (dB) | 14.77 to 17.23 | ss_hot at 2.97 V and 125 C, ff_cold at 3.63 V and -40 C |
| S11 (dB) | -10.43 | ff with wcs passives, 2.97 V, -40 C |
| Band flatness (dB) | -0.56 | ss_hot, 2.97 V, 125 C |
| DSB noise figure, estimate (dB) | 8.05 | ss with bcs passives, 2.97 V, 125 C |
| Phase margin, long, short and common mode (deg) | 65.36, 59.59, 75.00 | ff_cold 2.97 V -40 C, ss with bcs passives 2.97 V -40 C, ff_cold 2.97 V -40 C |
| Largest HBT VCE of the chain (V) | 1.449 | ff_cold, 3.63 V, -40 C, LO at 76 GHz |
| Compression at -28 dBm, short range (dB) | 0.38 | ff with wcs passives, 2.97 V, -40 C |
| IF common mode after start-up (mV) | 2.7e-5 | ss_hot, 2.97 V, 125 C |

Supply power is set at the typical corner alone (tt, 3.3 V, 27 C), which no crossing is, so the
crossings report it and do not judge it: 131.5 to 214.0 mW, the most at ss with bcs passives,
3.63 V and 125 C. The model bench was not run at the crossings.

## Frequency response

![S11 at the locked corners](s11.png)

S11 of the LNA from 76 to 81 GHz at the four locked corners, from `make plots` on f3300cb. The
script runs `signoff sim signoff/bermix.toml sparam` at each corner and repeats the bench's
circuit with 101 points. lna, balun and bias are schematics and mixer_lo is its extraction,
held switched as the RF pair's load. The worst points equal the bench's s11_max_db (-12.37,
-13.78, -12.04 and -11.05 dB).

![IF amplifier response at tt](if_response.png)

The IF amplifier at tt in each range, from 1 MHz to 1 GHz, from `make plots` on f3300cb. It is
an AC run of the step bench's held deck (benches/step.sp: bias, mixer_lo extracted with its quad
held by 0.6 V, if_amp schematic with its 10 kohm and 2 pF load), with the kit header and netlist
of `signoff sim signoff/bermix.toml stability --corner tt`. The solid curves are the IF
amplifier's own gain from the mixer's output, and the dashed ones the held IF part from the
quad's emitters that the step bench uses. At 50 MHz the held part is 20.71 dB in long range
and 11.88 dB in short range, 8.83 dB apart, as in the step bench.

![Long-range conversion gain across the band](gain_band.png)

Long-range conversion gain from 76 to 81 GHz at the four locked corners, from the model (lines)
with the chain's 15 ns transient at 77.1 GHz (points), drawn by `make plots` from the model
bench's run folders of the .ci/run of 08cfa88. The model varies only the LNA and balun gain
across the band (held AC at 76, 77, 77.1 and 81 GHz), so the band edges are a model figure. The
last chain runs at the band edges are on 270dd58, an older circuit.

## Compression

![Short-range gain against input power](compression.png)

| Corner | Model P1dB (dBm) | Model compression at -28 dBm (dB) | Transistors, compression at -28 and -24 dBm (dB) | Transistors' largest VCE, up to -24 dBm (V) |
|---|---|---|---|---|
| tt | -20.60 | 0.12 | 0.16, 0.42 | 1.339 |
| ss_hot | -15.79 | 0.03 | 0.08, 0.20 | 1.297 |
| ss_cold | -19.98 | 0.10 | 0.15, 0.39 | 1.407 |
| ff_cold | -24.76 | 0.41 | 0.28, 0.73 | 1.499 |

The model's figures come from the model bench in the .ci/run of 08cfa88, and its curve (lines
in the plot) from the same runs. The transistor figures and points come from `make compression`
on 67866a7 (short-range chain with the LO running, 15 ns at -40, -28 and -24 dBm, extracted
core), whose circuit is that of the CI run. No transistor run reached 1 dB of compression, so
the transistors' P1dB lies above -24 dBm at every locked corner. At ff_cold the model compresses
0.13 dB more than the transistors at -28 dBm, so its P1dB is on the low side. At -24 dBm the
LNA's second cascode reaches the 1.5 V limit at ff_cold (1.499 V), so the short range's input
is specified to -28 dBm.

## Supply current

![Supply current by block](supply.png)

Supply current of each block at the DC operating point in long range, with the LO and RF off,
from `make plots` on f3300cb (lna, balun and bias schematic, mixer_lo extracted, if_amp
schematic). The total includes the 50 uA reference.

| Block | tt (mA) | ss_hot (mA) | ss_cold (mA) | ff_cold (mA) |
|---|---|---|---|---|
| LNA | 9.72 | 12.87 | 7.79 | 8.53 |
| LO buffer and mixer | 31.62 | 29.45 | 28.00 | 33.48 |
| IF amplifier | 8.28 | 8.07 | 8.06 | 8.53 |
| Bias | 0.68 | 0.67 | 0.67 | 0.70 |
| Total | 50.35 | 51.11 | 44.57 | 51.29 |

With the LO running, the chain's average supply power is 166.7, 152.1, 132.9 and 187.1 mW
(50.5, 51.2, 44.7 and 51.5 mA), within 0.5% of these totals.

## IF output DC offset

The mixer is DC-coupled to the IF amplifier and there is no trim, so the IF output carries the
mismatch of the quad, the RF pair, the loads and the amplifier's input pair.

| Figure | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|
| Offset from mismatch, sigma of 20 fixed-seed samples (mV) | 22.1 | not run | not run | not run | offset, .ci/run of 0ab8d22 |
| Offset from mismatch, mean of the samples (mV) | -7.8 | not run | not run | not run | same |
| Offset of the chain with no mismatch, LO running (mV) | -3.35 | -1.55 | -2.66 | -4.88 | chain, .ci/run of 30e5991 |

All three are on the extracted core. The offset bench runs bias, mixer_lo and if_amp in long
range with the LO at 77 GHz and the RF port terminated, and averages the differential output
after the quad settles (from 3 to 5 ns, at a 1 ps step). The
chain's value is the mean of IFP minus IFN over its 10 ns fit window.

## Noise figure

The DSB noise figure is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. It is a Friis sum of a .noise run of the LNA and balun at 77
GHz and a .noise run of the mixer and IF amplifier with the quad held switched, at 10 MHz, the
back end referred to the conversion gain measured with the LO on.

| Figure (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| DSB noise figure, estimate | 4.68 | 7.99 | 4.85 | 2.84 |
| LNA noise figure | 3.76 | 5.90 | 3.70 | 2.45 |
| LNA and balun available gain | 18.5 | 14.7 | 16.6 | 21.7 |
| Back end DSB noise figure, estimate | 16.08 | 18.59 | 15.29 | 14.14 |

Noise bench, .ci/run of 0ab8d22, extracted core.

## Area

![mixer_lo, drawn core](mixer_lo.png)

The drawn core mixer_lo is 160.2 by 255.6 um (40,961 um2), from `make gds` and `make picture`
on 966ff97. Every NMOS is tied to the substrate along its whole active, so no part of its N+
Activ lies more than about 9.8 um from a tie (doc/notes/layout_drawing.md). It is clean in the
kit's KLayout DRC and matches in netgen LVS (`signoff run signoff/mixer_lo.toml`, .ci/run of
0ab8d22).

The whole channel is an **estimate** of about 94,000 um2 without its coils, from `python3 -m
bermix.area` after `make gds` on 966ff97. The script sums w times l of every MOS, resistor and MIM capacitor,
scales the undrawn blocks by the ratio that the drawn core takes (its area is 4.42 times its
devices' sum), and adds the drawn core.

| Block | Area (um2) | Basis |
|---|---|---|
| mixer_lo | 40,961 | drawn |
| LNA without its coils | 26,362 | estimate |
| IF amplifier | 22,352 | estimate |
| Bias | 4,439 | estimate |
| Balun | not estimated | coils only |
| Total without coils | 94,114 | estimate |

The coils are lumped models, so their area is not known. The LNA holds six (57, 36, 19, 178, 36
and 289 pH) and the balun a 96 pH primary with two 46 pH secondaries. **Gap:** the channel's
area with its coils needs drawn coils, which are not part of this design.

## Not run

- Periodic noise: ngspice has none, so the noise figure is the estimate above.
- Wire resistance: the core's extraction is capacitance only. Current density in the wires and
  vias was not checked.
- Density and antenna rules were not run on the core.
- No check in CI measures the distance from each part of the core's N+ Activ to a substrate
  tie, because the kit's deck judges latch-up rule LU.b on whole Activ shapes. The 9.8 um above
  was measured once, by a KLayout script outside the repository.
- Mismatch beyond the offset bench at tt: no mismatch sample of the chain, the step, the core
  bench, the model or the noise bench, and none at another corner.
- The blocks that are not drawn: lna, balun, if_amp and bias are schematics with estimated wire
  capacitances, and the coils and balun are lumped with a Q of 15. No pads, ESD protection or
  bond wires are part of the netlists.
- The model bench at the crossings, and the model's fault at the crossings.
- The conversion gain at 76 and 81 GHz on transistors: the band plot above is the model's, which
  varies only the LNA and balun gain across the band. The last chain runs at the band edges are
  on 270dd58, an older circuit.
- Direct 50 MHz step runs after the step bench's settling was shortened: the circuit is the
  same, and the split is compared with the runs of a5ddd4b.

## Open items

These stand in signoff/pending with their figures:

- The back end's DSB noise figure is over its design floor of 16 dB at every 125 C crossing
  (18.92 dB at worst). The channel's noise row is met everywhere.
- The layout script is 574 lines, against the 400 or so aimed at.
- The model's planted fault (the short-range tail drawn 3 um long) moves the P1dB to -29.18 dBm
  at ff_cold, but at ss_hot and ss_cold the faulted curves are no longer Rapp curves within the
  fit's 0.1 dB, so the model bench stops there and the row errors instead of failing.
- CI with the model bench and its fault took 212.8 CPU minutes on 08cfa88, over the 180
  allowed, and 146.6, 99.5 and 103.0 on 2644111, 0ab8d22 and ddb6979 with the same benches
  (doc/notes/run_times.md).

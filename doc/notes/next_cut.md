# Next cut

The next cut lowers the noise behind the RF pair, widens the mixer's linear range and narrows the
LNA's gain spread over temperature, in the order given under "Status of the first cut" in the
BERMIX architecture. Every figure here is schematic. Bench figures come from `signoff sim
signoff/bermix.toml BENCH --corner CORNER` on the commit named in each table. Compression and
band-edge gains come from the scratch decks described under "Decks", which are not part of the
project.

## Design

**IF amplifier input network.** In the first cut most of the back end's noise sat in the IF
amplifier: its 862 ohm input resistors, its input pair, its PMOS loads and the long-range switch,
all referred to the mixer's output current through the 150 ohm load. The input resistor now
equals the mixer load (130 ohm), which cuts its referred noise by a factor of five. The input pair runs at
1 mA a side with twice the width, the PMOS loads follow it, and the long-range switch is six times
wider. The Miller capacitors grew with the pair's transconductance. The feedback string was scaled
for 2 dB less IF gain than the first cut, because the conversion gain had 5 dB to spare at tt.

**Short-range shunt.** A 1.2 kohm rppd pair with a PMOS switch between the mixer outputs is on in
short range only. It brings the mixer's short-range load to about 90 ohm, so the quad's IF swing
at the short-range input level is smaller than in the first cut. In long range it is off and adds
no noise.

**Mixer.** The RF tail rises from 6 to 8 mA with the same 20 ohm of degeneration, so the pair
clips at about 0.21 V of differential drive against 0.17 V. The load is 130 ohm, which keeps the
load drop near 0.62 V with 4.8 mA through it. We tried larger loads with a bleed into the quad
emitters first (attempts 1 to 3) and dropped them, because a bleed lets the quad clip (see design
failures).

**RF pair stack.** The RF base-bias string now carries 1 mA with a 200 uA feed, so the RF pair's
base current (20 uA cold, 60 uA hot at 8 mA) moves its drop by a few percent. The quad feed is
80 uA. The RF drop sits 0.93 V above the quad drop, which gives 0.87 V of RF pair VCE at ff_cold
and leaves the RF sink 0.38 V at ss_hot.

**LNA bias.** A 1.5 kohm rppd across the reference VBE takes about two thirds of an 830 uA source
at tt. It takes less current hot (VBE falls) and more where rppd is low, so stage 1 runs 4.3 mA at
ss_hot, 3.1 mA at tt, 3.0 mA at ss_cold and 2.0 mA at ff_cold (3.6, 3.0, 3.0 and 2.5 mA before).
The mixer's base-bias strings and its RF tail stay on the bias cell's flat current. At ss_cold
the wcs resistors and the higher VBE cancel, so this corner gains nothing. The larger current
at ss_hot lowers the LNA's DC VCE there from 0.79 to 0.70 V (gain1, op deck), so its base-collector
junction sits near zero bias at 125 C.

## Results

Commit d9d9a60 unless named otherwise (671e888 has the same mixer and IF amplifier, with the LNA
reference source 1% higher).

| Figure | Target | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Back end DSB NF, quad held (dB) | 16 max | 15.90 | 15.84 | 13.32 | 15.58 | noise bench |
| DSB NF at 77 GHz, estimate (dB) | 9.5 max at ss_hot | 4.54 | 7.78 | 4.09 | 2.99 | noise bench |
| Compression at -28 dBm, short range (dB) | 0.4 max | 0.17 | | 0.34 | 0.41 | compression deck |
| Compression at -24 dBm, short range (dB) | 1 max | 1.02 | | 1.38 | 1.17 | compression deck |
| Compression at -28 and -24 dBm, 100 MHz IF (dB) | 0.4, 1 max | 0.13, 0.90 | | 0.32, 1.31 | 0.39, 1.04 | compression deck at 100 MHz |
| Conversion gain, long range, 77 GHz LO (dB) | 31 min, near 38 | 41.4 | 36.9 | 42.9 | 41.7 | chain bench |
| Conversion gain, 76 and 81 GHz LO (dB) | 31 min | | 36.7, 35.8 | | | band-edge deck |
| Mixer RF pair DC VCE (V) | 0.85 min | 0.95 | 0.99 | 0.95 | 0.87 | chain bench |
| Smallest DC VCE of any HBT (V) | 0.85 min at ss_cold | | | 0.853 | | chain bench |
| Largest VCE, both runs (V) | 1.45 max | 1.316 | 1.227 | 1.334 | 1.442 | chain bench |
| Supply power (mW) | 175 max at tt | 153.8 | 138.1 | 129.7 | 169.6 | chain bench |
| Range step at 50 MHz (dB) | 14 to 18 | 15.69 | 15.74 | 15.72 | 15.69 | step bench |
| S11, worst 76 to 81 GHz (dB) | -8 max | -14.10 | -16.20 | -14.09 | -11.80 | sparam bench |
| Phase margin long, short, CM (deg) | 55 min | 72.4, 70.4, 68.3 | 77.9, 69.4, 69.6 | 73.2, 63.2, 70.2 | 66.4, 65.3, 66.7 | stability bench (671e888) |
| Band flatness (dB) | -3 min | -0.49 | -0.77 | -0.51 | -0.44 | sparam bench |
| IF CM after start-up (mV) | 50 max | <0.001 | <0.001 | <0.001 | <0.001 | startup bench |

The stability and step benches do not contain the LNA, so 671e888 and d9d9a60 give the same
figures there. The LNA and balun available gain is 18.4, 12.8, 17.4 and 21.2 dB, and the LNA
noise figure 3.61, 6.04, 3.40 and 2.36 dB (noise bench, same corner order).

Compared with the first cut, the back end is 2.9 to 3.9 dB quieter, the DSB estimate at ss_hot
drops from 9.85 to 7.78 dB, compression at -28 dBm falls from 0.90 dB (the first cut's chain runs in the
BERMIX architecture) to 0.34 dB at ss_cold, and from 1.38 to 0.41 dB at ff_cold in the compression
deck, and the RF pair's DC VCE at ff_cold rises from 0.64 to 0.87 V.

## Still missed

- **Input P1dB of -24 dBm at the cold corners.** With the 100 MHz fit of the chain bench every
  corner run meets the 0.4 dB proxy at -28 dBm (0.13, 0.32 and 0.39 dB at tt, ss_cold and
  ff_cold), but the direct reading at -24 dBm is 1.31 dB at ss_cold and 1.04 dB at ff_cold.
  Interpolated, the P1dB is near -25.2 dBm at ss_cold and -24.3 dBm at ff_cold, and above -24 dBm
  at tt. The 250 MHz deck reads up to 0.12 dB more compression at the cold corners. Attempts 4, 7
  and 9 were aimed at it, and the kept design is the best of them. About half of the compression
  at -24 dBm is already present at the RF pair input (0.48 dB at ss_cold, 0.55 dB at ff_cold), in
  the LNA and balun or in the RF pair's input impedance; the deck does not separate the two. A
  wider mixer range needs more RF tail current, which the load drop at 2.97 V cannot carry without
  a smaller load and a back end over 16 dB.
- **Conversion gain at the cold corners.** 41.7 to 42.9 dB, against the plan's 38 dB typical.
  The LNA bias moves ff_cold and ss_hot but not ss_cold. Taking more IF gain out costs back-end
  noise (3 dB less IF gain read 16.00 dB at tt), and the 81 GHz gain at ss_hot has 4.8 dB over
  the 31 dB floor.
- **LNA gain lost at ss_hot.** 3.1 dB from tt (sparam gain at 77 GHz, 23.58 to 20.48 dB) against
  the plan's 3 dB, down from 4.1 dB.

## On the extraction

The targets again, with the drawn core simulated as its extraction and the LO buffer of the
note on the LO swing. Bench figures come from the .ci/run on a clean clone of commit 3e92e19,
compression from `make compression` on the same commit, and the band-edge gains from
`signoff sim signoff/bermix.toml chain --corner ss_hot --at lo_ghz=76,81 --at short_ns=2 -j 2`
on the same commit (ss_hot has the least gain of the four corners).

| Figure | Target | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Back end DSB NF, referred to the LO-on gain (dB) | 16 max | 16.49 | 17.42 | 14.26 | 15.83 |
| DSB NF at 77 GHz, estimate (dB) | 9.5 max at ss_hot | 4.66 | 8.37 | 4.24 | 3.02 |
| Compression at -28 and -24 dBm, short range (dB) | 0.4 and 1 max | 0.38, 1.32 | 0.18, 0.50 | 0.49, 1.59 | 0.48, 1.63 |
| Conversion gain, long range, 77 GHz LO (dB) | 31 min | 41.71 | 36.85 | 42.98 | 42.13 |
| Conversion gain, long range, 76 and 81 GHz LO (dB) | 31 min | not run | 36.68, 35.49 | not run | not run |
| Mixer RF pair DC VCE (V) | 0.85 min | 0.953 | 0.987 | 0.953 | 0.872 |
| Largest VCE, both chain runs (V) | 1.45 max | 1.352 | 1.343 | 1.439 | 1.434 |
| Supply power (mW) | 175 max at tt | 169.2 | 150.9 | 142.3 | 186.6 |

- The noise estimate now refers the back end to the conversion gain measured with the LO on,
  which reads 0.6 to 1.6 dB worse than the ideal 2 (2/pi)^2 of the held gain. The back end
  misses its 16 dB floor at ss_hot and tt, while the DSB figure at ss_hot keeps 1.1 dB under the
  9.5 dB target and 1.6 dB under the specification's 10 dB.
- The transistors' P1dB is near -26.2 dBm at ff_cold and -26.1 dBm at ss_cold, under the -24 dBm
  floor, after the attempts above. It stays in signoff/pending with these figures.
- The largest VCE at -24 dBm is 1.527 V at ff_cold (a core HBT), over the specification's
  1.5 V, while the vce_max row at -28 dBm holds.
- The LO buffer now draws about 4 mA more, so the supply power at tt is 169.2 mW against the
  specification's 175 mW.
- At ss_hot the smallest DC VCE is 0.671 V on the quad's diode-connected replica, and the LNA's
  gain devices sit at 0.697 and 0.709 V, from the larger hot LNA current. The 0.85 V floor is
  set for 2.97 V and -40 C, where it holds (0.853 V, ss_cold).

## Attempts

Attempts 1 to 8 were working states of the cells on top of d2f1043 and were not committed.

| # | Change | Figures | Corner and deck |
|---|---|---|---|
| 1 | load 150 to 300 ohm, 1 kohm bleed from vdd into each quad emitter, IF string 300, 775 and 445 ohm | back end 15.9, 16.3, 13.3, 15.3 dB (tt, ss_hot, ss_cold, ff_cold). Load drop 0.66 V and quad VCE 0.80 V at tt. Compression at -28 dBm 1.95 dB at ff_cold. Chain at ss_cold 44.7 dB, 1.32 V | noise bench at four corners, op deck at tt, chain bench at ss_cold, compression deck at ff_cold |
| 2 | load 200 ohm, RF tail 8 mA, quad Nx=1, 2.2 mA bleed a side, short-range shunt, IF input pair 1.2 mA, switch three times wider | back end 15.7 dB at tt, 16.0 dB at ss_hot. Compression 1.88 dB at ff_cold | noise bench, compression deck at ff_cold |
| 3 | RF tail 12 mA, 25 ohm degeneration, 4.75 mA bleed a side, load 260 ohm, 1 mA RF bias string | back end 15.6 dB at tt, 15.8 dB at ss_hot. Compression 2.13 dB at ff_cold, of which 0.50 dB at the RF pair input. Chain at ff_cold 180.8 mW, 1.416 V | noise bench, compression deck and chain bench at ff_cold |
| 4 | no bleed, RF tail 8 mA, load 110 ohm, IF input 110 ohm | back end 17.6 dB at tt, 17.7 dB at ss_hot. Compression 0.39 dB at ss_cold, 0.52 dB at ff_cold | noise bench, compression deck |
| 5 | 4 with the IF input pair at 2 mA and twice as wide, PMOS loads 100 um, switch 84 um, Miller capacitors 1.8 times larger | back end 16.2 dB at ss_hot, 15.9 dB at ff_cold. Chain at ff_cold 169.7 mW, 1.441 V. Compression 0.19 dB at tt | noise, stability and chain benches, compression deck at tt |
| 6 | 5 with an input pair of 85/0.6 um | back end 16.29 dB at ss_hot, short-range margin 58.8 deg at ff_cold; dropped | noise and stability benches |
| 7 | 5 with the load at 130 ohm, taking 0.1 V from the RF sink | back end 15.66, 15.56 and 15.35 dB (tt, ss_hot, ff_cold). Compression 0.50 dB at ff_cold. Chain at ss_cold 45.2 dB, LNA cascode VCE 0.846 V | noise bench, compression deck at ff_cold, chain bench at ss_cold |
| 8 | 7 with 3 dB less IF gain | back end 16.00 dB at tt, long-range margin 58.1 deg at ff_cold; dropped | noise and stability benches |
| 9 | 7 with 2 dB less IF gain and a 0.56 pF long-range Miller capacitor | compression 0.40 dB at ff_cold; kept as 671e888 | all benches, compression deck |
| 10 | LNA reference source 840 to 830 uA | cascode VCE at ss_cold 0.846 to 0.858 V, largest VCE at ff_cold 1.442 V; kept as d9d9a60 | chain bench at ss_cold and ff_cold |

## Design failures

- **A bleed lets the quad clip.** With a bleed into the quad emitters the quad carries the side
  current less the bleed, while the RF pair's signal current swings by about the drive over
  twice the degeneration (near 4 mA a side at -28 dBm and ff_cold). The quad turns off on the
  negative peaks, which read 1.9 to 2.1 dB of compression at -28 dBm in attempts 1 to 3. The
  quad's DC current must stay above the RF peak current. We removed the bleed and took the range
  from tail current.
- **RF base-bias string starved hot.** The string fed its replica diode with 40 uA while the RF
  pair drew up to 63 uA of base current at ss_hot (beta near 175, against 570 cold). The replica
  turned off, the RF base bias fell and the RF sink sat at 0.33 V with 5.5 mA in place of 6 mA.
  The same base current moved the RF drop by 0.2 V between corners, which is part of why the RF
  pair VCE fell to 0.64 V at ff_cold in the first cut, where beta is highest. The string now carries 1 mA with a 200 uA feed.
- **IF string current in the load drop.** Scaling the IF string down with the mixer load raises
  its DC current (mixer output to vdd/2), and that current also flows in the load. At 1.5 kohm
  it added 0.19 V to the load drop in attempt 1. The load is sized with the string's current
  included.
- **Tail mirror off by a quarter.** Widening the RF tail from 2496 to 3120 um to lower its
  saturation voltage raised the current from 12 to 14.8 mA and pulled the quad VCE to 0.57 V.
  The width sets the ratio, so the tail went back to the ratio's width.
- **Short-range margin at ff_cold.** Doubling the IF input pair's current and width cut the
  short-range phase margin to 40.6 deg at ff_cold. The Miller capacitors were scaled with the
  pair's transconductance.
- **Steep LNA trim.** The stage current moves about three times as much as the reference source,
  because the resistor takes two thirds of it. A 1% step of the source moved the ss_cold cascode
  VCE by 12 mV.

## Decks

Both scratch decks are the chain bench's deck (sources, loads and the top level, with the kit
header of `python3 -m bermix.kit header CORNER`) run outside the project.

- Compression deck: short range, LO at 77 GHz, RF 250 MHz above it, three runs at -40, -28 and
  -24 dBm, 7 ns each, with the gain fitted over the last 4 ns (one IF period). Compression is the
  drop of gain from -40 dBm. On the first cut it reads 1.38 dB at -28 dBm and ff_cold, where the
  chain's own 100 MHz fit gave 1.22 dB, so it reads slightly high there.
- Compression deck at 100 MHz: the same with the RF 100 MHz above the LO, 13 ns a level and a
  fit over the last 10 ns.
- Band-edge deck: long range at -40 dBm, LO at 76 or 81 GHz, RF 100 MHz above it, 15 ns, fit
  over the last 10 ns, as in the chain bench.

## Crossed corners

An operating-point deck (the chain's top level with the RF and LO ports terminated, no signal) was
run at crossed corners on d9d9a60. The RF pair's DC VCE is 0.83 V at ff, -40 C and 2.97 V (0.61 V
on the first cut), 0.91 V at ff, 125 C and 2.97 V (0.66 V), and 0.90 to 1.04 V at the other
crossings tried (ss at 3.63 V at both temperatures, tt at 125 C and 2.97 V, tt at -40 C at both
supplies). The quad's DC VCE is 0.71 V at ff, 125 C and 2.97 V. At ff, 125 C and 3.63 V the plain
operating point stops with "temperature limiting function received NaN", on the first cut as well,
so that crossing needs starting values near the solution or a supply ramp from zero before any
figure can be read there.

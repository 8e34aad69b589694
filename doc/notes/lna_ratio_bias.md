# LNA and balun gain from the reference and ratios

The LNA and balun gain at 77 GHz is now set by the reference current, by ratios and by the HBTs'
own capacitance, as the BERMIX architecture asks under "Status of the second cut", rule 1. In the
second cut it followed absolute rppd and cap_cmim values: the stage current was a VBE over a
1.5 kohm rppd subtracted from an 830 uA source, a 480 ohm rppd damped the first load, and two small
MIM capacitors (the 30 fF interstage coupling and the balun's 37 fF primary tune) set the
resonances.

Figures are schematic for lna, balun and bias, and every bench that reaches the drawn core
simulates its extraction. The scratch decks named below are not part of the project: an
operating point of the sparam bench's circuit, and a 77 GHz transient of the same circuit with
the RF source at -40 and -24 dBm (1.6 ns, amplitude of the RF pair's differential base voltage
fitted over the last 1 ns with bermix.measure).

## Design

**Stage currents.** Each stage runs at seven times an Nx=1 reference device, so the current is a
ratio of emitter counts times a reference current. Stage 1's reference takes a PTAT current from
a Widlar cell that is fed 100 uA from the ib mirror: eight emitters over 690 ohm of rppd give
VT ln(8 Ia / Ib) / R. Stage 2's reference takes a PTAT copy (290 uA) and a flat copy of ib
(120 uA). The reference feeds (77 and 39 kohm) are far above the base feeds (1.2 kohm), so the
reference's base-current drop lifts each stage above seven times its reference where beta is
low. For the PTAT share that drop is VT times a ratio of rppd values, so the lift is a ratio.
The sheet still acts in two places that pull against each other. The PTAT currents fall with it,
and the flat share's lift grows with it. Stage 2 keeps more current than stage 1 at the cold corners, because its output compresses
there.

| Stage current (mA), op of the sparam circuit, aec9a92 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| stage 1 (target written in cells/lna.spice) | 2.60 | 4.53 | 2.00 | 1.75 |
| stage 2 | 3.96 | 5.66 | 3.25 | 3.08 |
| second cut, stage 1 | 3.08 | 4.31 | 3.03 | 1.97 |
| second cut, stage 2 | 2.82 | 3.60 | 2.76 | 1.93 |

A current held flat at its 27 C value would have raised ff_cold and lowered ss_hot; here stage 1
runs 1.74 times its tt current at ss_hot and 0.67 times at ff_cold. Stage 1 at 2.6 mA sits at
5.9 mA/um2 in the tt table, within 0.01 dB of its minimum noise measure, with Re(Zsopt) near
51 ohm, so the emitter coil of 50 ohm / (2 pi fT) stays.

**Tuning without small MIM.** The balun has no tuning capacitor. Its primary (96 pH) and the
LNA's output coil (289 pH) resonate against the second cascode's collector and the RF pair, and
the second cascode is Nx=10 so that its capacitance, which follows the HBT corner, outweighs the
wire estimates. The interstage capacitor is 1 pF (2 ohm at 77 GHz). The first load coil (178 pH)
resonates the first cascode's collector and the second stage's input, with no damper. A 19 pH
coil between the first gain device and its cascode lowers the cascode's noise at ss_hot. Every
coil keeps its series R for a Q of 15 at 78.5 GHz. The coils were fitted by a scratch
Nelder-Mead search over the sparam and noise benches' circuits at seven corners, with the
targets below as penalties.

What still moves with the capacitor corner is the wire estimates (cparasitic follows cap_cpara):
the output node's 4 fF in the LNA and the bench's 4 fF, 3 fF and 3 fF next to the balun. In an
intermediate tuning with every LNA capacitor made ideal, the cap set still moved the gain by
0.57 dB.

**Local rail.** The rail drops one VBE (a diode-connected Nx=10 HBT) and 22 ohm of rppd. The VBE
is larger cold, so the rail sits lower at ff_cold, where the output swings, and higher at ss_hot,
where the larger current would otherwise squeeze the gain devices (0.87 V against 0.71 V with the
116 ohm drop alone). The bleeder is 1.1 kohm, and the cascode bases sit one VBE above 52 % of the
rail, because the second cascode also carries the output swing.

## Results

| Target | Figure | Run | Met |
|---|---|---|---|
| res alone, bcs to wcs, at most 1 dB | -0.52 dB (23.70 / 23.44 / 23.18), was 2.66 | `make sensitivity` on aec9a92 | yes |
| cap alone, bcs to wcs, at most 1 dB | +0.73 dB (23.07 / 23.44 / 23.80), was 3.47 | same | yes |
| hbt alone, bcs to wcs | -1.66 dB (24.15 / 23.44 / 22.49), was -3.75 | same | no target |
| gain at 77 GHz over the 20 crossings, about 19 to 27 dB | 20.64 (ss_passive_bcs, 2.97 V, 125 C) to 25.05 dB (ff_cold, 3.63 V, -40 C), was 15.80 to 29.78 | `signoff sim crossed/crossed.toml sparam --corner tt,ss_hot,ff_cold,ss_passive_bcs,ff_passive_wcs --at vdd=2.97,3.63 --at temp=-40,125 -j 1` on aec9a92 | yes |
| S11 from 76 to 81 GHz, -9 dB or better | -10.43 dB worst (ff_passive_wcs, 3.63 V, -40 C) | same | yes |
| band flatness, -3 dB or better | -0.31 dB worst | same | yes |
| gain lost from tt to ss_hot, at most 3 dB | 23.44 to 21.14 dB, 2.30 dB | sensitivity and crossed runs above | yes |
| NF_lna at ss_hot, about 6 dB or less | 5.91 dB, was 6.04 | `signoff sim signoff/bermix.toml noise --corner tt,ss_hot,ss_cold,ff_cold -j 2` on aec9a92 | yes |
| available gain at ss_hot, 12.8 dB or more | 14.69 dB, was 12.78 | same | yes |
| available gain at ss_passive_bcs, 2.97 V, 125 C, at least ss_hot's | 14.77 dB, was 11.41 | `signoff sim crossed/crossed.toml noise --corner ss_passive_bcs --at vdd=2.97 --at temp=125 -j 1` on aec9a92 | yes |
| NF_lna at every crossing run, at most 6.5 dB | 5.91 dB worst (ss_hot) | the noise runs on aec9a92 listed below | yes |
| largest LNA VCE at 3.63 V, -40 C, 1.45 V or less | 1.433 V (second cascode, short range at -28 dBm, ff_passive_wcs), 1.393 V (ff_cold, scratch transient at -28 dBm), 1.351 V DC (ff_cold) | `signoff sim crossed/crossed.toml chain --corner ff_passive_wcs --at vdd=3.63 --at temp=-40`, LNA devices read from its raw files, and scratch decks, on aec9a92 | yes |
| smallest LNA DC VCE at ss_cold, 0.85 V or more | 0.855 V (level device, one VBE), 0.888 V on the stages | scratch op on aec9a92 | yes |
| LNA supply current at tt, not above 10.18 mA | 9.69 mA | scratch op, bb92bbf and aec9a92 | yes |
| whole chip at tt, 170 mW or less | 167.58 mW | `signoff sim signoff/bermix.toml chain --corner tt` on aec9a92 | yes |
| compression of the LNA and balun at -24 dBm against -40 dBm, ss_cold | 0.31 dB, was 0.51 | scratch transient, bb92bbf and aec9a92 | yes |
| same, ff_cold | 0.92 dB, was 1.17 | same | yes |
| chain at tt | cg_long_db 41.60 dB, largest VCE 1.352 V | `signoff sim signoff/bermix.toml chain --corner tt` on aec9a92 | yes |

Figures marked "was" come from the same runs on bb92bbf, except the available gain at
ss_passive_bcs, 2.97 V, 125 C (11.41 dB), which comes from a scratch copy of the noise bench's LNA
deck and its arithmetic.

The noise runs at the four locked corners give NF_lna 3.77, 5.91, 3.71 and 2.45 dB and available
gain 18.43, 14.69, 16.60 and 21.68 dB (tt, ss_hot, ss_cold, ff_cold). At ff_passive_wcs, 3.63 V,
-40 C (`signoff sim crossed/crossed.toml noise --corner ff_passive_wcs --at vdd=3.63 --at
temp=-40 -j 1`) they are 2.51 and 21.28 dB. At ss with bcs passives, 2.97 V and 125 C the DSB
estimate is now 8.57 dB against 10.98 dB in the second cut.

## Chain at the crossings

| Crossing | cg_long_db (dB) | vce_max_v, whole chain (V) | largest LNA VCE (V) | pdc_mw | Run |
|---|---|---|---|---|---|
| ss_passive_bcs, 2.97 V, 125 C | 36.04, was 31.18 | 1.269 on the LO pair | 0.970 long, 1.038 short | 162.59 | `signoff sim crossed/crossed.toml chain --corner ss_passive_bcs --at vdd=2.97 --at temp=125` on aec9a92 |
| ff_passive_wcs, 3.63 V, -40 C | 45.55, was 49.73 | 1.497 long, 1.540 short, RF pair of the mixer; was 1.555 | 1.357 long, 1.433 short | 177.07 | `signoff sim crossed/crossed.toml chain --corner ff_passive_wcs --at vdd=3.63 --at temp=-40` on aec9a92 |

The whole chain's largest VCE at ff_passive_wcs is still on the mixer's RF pair, over the
specification's 1.5 V, as in the second cut. Supply power is judged at tt only.

Two effects on the back end follow from the new LNA and balun. The noise bench drives the back
end from the balun's output resistance at 77 GHz, which is now lower (12.5 against 20.8 ohm at
ss_hot), so nf_back_dsb_db reads 19.33 dB at ss_hot against 17.42 dB before with the same mixer
and IF amplifier, while nf_dsb_db reads 8.31 dB against 8.37 dB. The LNA gain at ff_cold rose
from 23.61 to 25.05 dB (3.63 V, -40 C), so the RF pair sees 1.4 dB more drive there, while at
ff_passive_wcs it fell from 29.78 to 24.90 dB.

## Attempts

| # | Change | Figures | Corner | Bench |
|---|---|---|---|---|
| 1 | balun tune capacitor out, primary 100 to 340 pH, 1 pF coupling, stage currents forced by ideal sources | cap alone 1.4 dB with the old tuning elsewhere; 17.3 dB at ss_passive_bcs, 2.97 V, 125 C | tt with cap sets, crossings | scratch sparam |
| 2 | coils fitted for the window and the cap set, middle coil added | cap alone 1.53 dB, NF_lna 6.29 dB at ss_hot | tt, ss_hot | scratch sparam and noise |
| 3 | damper out, second cascode Nx=10, coils refitted | cap alone 0.77 dB, 19.4 to 25.8 dB over the crossings, NF_lna 5.92 dB | seven corners | scratch sparam and noise |
| 4 | Widlar PTAT and flat share into one reference with the lift | window 19.72 to 24.70 dB, 2.72 dB lost to ss_hot; compression 2.05 dB (ff_cold) and 0.63 dB (ss_cold) | cold corners | scratch transient |
| 5 | coils refitted with the second stage's current swing as a penalty | compression 1.74 and 0.45 dB, NF_lna 6.09 dB | cold corners, ss_hot | scratch transient and noise |
| 6 | stage 2 on its own reference with a flat share, stage 1 PTAT only (aef9577) | compression 0.98 and 0.27 dB, NF_lna 6.02 dB, res 0.26 dB, cap 0.73 dB; second cascode 1.549 V at ff_cold with -28 dBm | ff_cold | scratch transient, make sensitivity |
| 7 | rail drops one VBE and 22 ohm, narrower PTAT PMOS diode | 1.428 V at ff_cold; available gain 14.28 dB at ss_passive_bcs, 2.97 V, 125 C against 14.44 dB at ss_hot | ff_cold, ss_hot | scratch transient and noise |
| 8 | stage 2 takes 70 % PTAT, rail diode Nx=10 (006258b) | every target met in the benches and scratch decks, but the chain at ff_passive_wcs, 3.63 V, -40 C put the second cascode at 1.479 V with -28 dBm in | ff_passive_wcs | chain |
| 9 | cascode bases at 52 % of the rail (aec9a92) | every target above | all | signoff benches and scratch decks |

## Design failures

- **Widlar VCE at ff_cold.** With its collector on the PMOS diode the Widlar device saw 2.31 V
  at 3.63 V and -40 C. An Nx=1 cascode whose base is on the cascode bias holds it near half the
  rail.
- **PMOS VSG at ss_cold.** The first PTAT PMOS diode (10 um) needed 1.37 V at ss_cold and left
  the Widlar cascode 0.54 V. It is now 40 um wide, which gives 1.06 V and still keeps the cascode
  under 1.45 V at 3.63 V and -40 C (1.35 V at ff_passive_wcs).
- **Finger width in the mirror.** A first fit used a multiplier with 1 um fingers against the
  diode's 2 um, and its ratio moved with the process by more than 10 %. The multiplier now has
  the diode's finger width, and the bias was fitted again.
- **Compression after the passives left the tuning.** The first passive-free tuning compressed
  2.05 dB at ff_cold, because the second stage swung 1.08 mA at -40 dBm on 2.18 mA. Stage 2 now
  runs more current cold (its own reference) and the coils were fitted with its swing as a
  penalty.
- **Held quad against the running LO.** The scratch transient with the quad held read 1.432 V on
  the second cascode at ff_passive_wcs, 3.63 V, -40 C and -28 dBm, and the chain with the LO
  running read 1.479 V. The output swing grows with the switching quad as load, so the cascode
  bases moved to 52 % of the rail, and the chain was run again.
- **Self-heating NaN in the rail diode.** With the diode above the resistor, the sparam bench's
  operating point failed at 3.63 V and 125 C (ss_hot and ff_cold, then ff_passive_wcs after the
  bias change). With the resistor above the diode and Nx=10 all twenty combinations converge.
  The margin is thin: small changes to the bias moved the failure between combinations.

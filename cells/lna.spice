.subckt lna rfin rfout vdd vss ib

* INPUT MATCH
* 1 pF DC block
Xinputblock rfin input cap_cmim w=25.8u l=25.8u
* base coil, Q 15 at 78.5 GHz like every coil here
Lbase1 input base1_q 57p
Rbase1 base1_q base1 1.874

* STAGE 1
* tt table, Nx=7, 1 device, minimum NM 2.14 dB at 6.3 mA/um2 (Re(Zsopt) 51 ohm), run at 2.6 mA
* (5.9 mA/um2, within 0.01 dB of that minimum)
Xgain1 middle1 base1 emitter1 vss npn13G2 Nx=7
* 50 ohm / (2 pi fT), fT 221 GHz at 2.7 mA
Lemitter1 emitter1 emitter1_q 36p
Remitter1 emitter1_q vss 1.184
* 19 pH tunes out part of the middle node, which lowers the cascode's noise at ss_hot
Lmiddle1 middle1 middle1_q 19p
Rmiddle1 middle1_q cascodeemitter1 0.6248
Xcascode1 output1 cascodebase1 cascodeemitter1 vss npn13G2 Nx=7
* resonates the cascode's collector and the second stage's input, with no damper
Lload1 rail load1_q 178p
Rload1 load1_q output1 5.853

* INTERSTAGE
* 1 pF, 2 ohm at 77 GHz, so that the MIM corner does not move the tuning
Xcouple output1 base2 cap_cmim w=25.8u l=25.8u

* STAGE 2
* tt table, Nx=7, 1 device, 8.9 mA/um2 (fT 257 GHz), run at 3.9 mA, above its noise optimum so that
* its output holds at the cold corners
Xgain2 middle2 base2 emitter2 vss npn13G2 Nx=7
Lemitter2 emitter2 emitter2_q 36p
Remitter2 emitter2_q vss 1.184
* Nx=10: its collector capacitance is part of the output tank, so the tuning follows the HBT corner
Xcascode2 output2 cascodebase2 middle2 vss npn13G2 Nx=10
Lload2 rail load2_q 289p
Rload2 load2_q output2 9.503
* 2 pF DC block
Xoutputblock output2 rfout cap_cmim w=36.5u l=36.5u

* LOCAL RAIL
* 22 ohm and one VBE. The VBE is larger cold, so the rail sits lower at ff_cold, where the output
* swings, and higher at ss_hot. The divider below bleeds 2.0 mA from the rail and narrows its
* spread over supply, which holds the stages' DC VCE between 0.85 V (ss_cold) and 1.40 V (3.63 V, -40 C).
Xdrop vdd raildrop vss rppd w=10u l=0.6u
* Nx=10 for its 11 mA at ss_hot. The resistor sits above it because this order finds its operating
* point at 3.63 V and 125 C, where the other one met the self-heating NaN.
Xraildiode raildrop raildrop rail vss npn13G2 Nx=10
Xraildecouple rail vss cap_cmim w=36.5u l=36.5u

* CASCODE BASES
* The bases sit one VBE above 54% of the rail. The gain devices get the larger share, because the
* second cascode also carries the output swing, which peaks at 81 GHz at 3.63 V and -40 C. The split
* balances the two peaks there, and leaves the cascodes 0.85 V at 2.97 V and -40 C.
* 506 and 594 ohm
Xupper rail half vss rppd w=3u l=5.6u
Xlower half vss vss rppd w=3u l=6.6u
Xhalfdecouple half vss cap_cmim w=11.55u l=11.55u
Xlevel cascodebias cascodebias half vss npn13G2 Nx=1
* 12 kohm, 100 uA, so that the cascode base currents at 125 C do not starve it
Xlevelfeed vdd cascodebias vss rppd w=0.5u l=23u
Xcascodefeed1 cascodebias cascodebase1 vss rppd w=2u l=0.5u
Xcascodedecouple1 cascodebase1 vss cap_cmim w=20u l=20u
Xcascodefeed2 cascodebias cascodebase2 vss rppd w=2u l=0.5u
Xcascodedecouple2 cascodebase2 vss cap_cmim w=20u l=20u

* BIAS
* Each stage runs at seven times its reference device. Stage 1's reference takes a PTAT current from
* the Widlar cell, stage 2's a PTAT current and a flat copy of ib. Stage current targets (mA):
*   stage 1: tt 2.6, ss_hot 4.5, ss_cold 2.0, ff_cold 1.7
*   stage 2: tt 3.9, ss_hot 5.7, ss_cold 3.2, ff_cold 3.1
* The kit computes as, ad, ps and pd from w and ng, so they are left out.
Xdiode ib ib vss vss sg13_hv_nmos w=4u l=1u ng=2
* 200 uA
Xmultiply mirrorgate ib vss vss sg13_hv_nmos w=8u l=1u ng=4
Xsource mirrorgate mirrorgate vdd vdd sg13_hv_pmos w=20u l=1u ng=4

* WIDLAR CELL
* 100 uA into the diode
Xwidlarfeed widlarbase mirrorgate vdd vdd sg13_hv_pmos w=10u l=1u ng=2
Xwidlardiode widlarbase widlarbase vss vss npn13G2 Nx=1
* Eight emitters over 690 ohm: the collector current is VT ln(8 Ia / Ib) / R, about PTAT.
Xwidlar widlarcollector widlarbase widlaremitter vss npn13G2 Nx=8
Xwidlarresistor widlaremitter vss vss rppd w=1u l=2.4u
* Its base rides on the cascode bias, so the Widlar sits near half the rail like the gain devices.
Xwidlarcascode ptatgate cascodebias widlarcollector vss npn13G2 Nx=1
* wide, so that its VSG (about 1.06 V at ss_cold) leaves the Widlar cascode above 0.85 V, and no
* wider, so that the cascode stays under 1.45 V at ff_cold
Xptatsource ptatgate ptatgate vdd vdd sg13_hv_pmos w=40u l=1u ng=8

* STAGE 1 REFERENCE
* PTAT only, 230 uA at tt
Xptatcopy mirror ptatgate vdd vdd sg13_hv_pmos w=102.5u l=1u ng=20
Xreference mirror referencebase vss vss npn13G2 Nx=1
* 77 kohm. Its base-current drop lifts the stage above seven times the reference where beta
* is low (hot, ss). The drop is VT ln(8 Ia / Ib) times the ratio of this feed to the Widlar resistor,
* so the lift is a ratio, and only the PTAT current itself follows the sheet.
Xreferencefeed mirror referencebase vss rppd w=0.5u l=150u
Xmirrordecouple mirror vss cap_cmim w=16.33u l=16.33u
* 1.2 kohm
Xbasefeed1 mirror base1 vss rppd w=0.5u l=2u

* STAGE 2 REFERENCE
* Larger than stage 1's, so stage 2 keeps more current cold, where its output compresses. The flat
* share's lift grows with the sheet where the PTAT currents fall with it.
* flat share 120 uA, PTAT share 290 uA at tt
Xsourcecopy2 mirror2 mirrorgate vdd vdd sg13_hv_pmos w=12u l=1u ng=2
Xptatcopy2 mirror2 ptatgate vdd vdd sg13_hv_pmos w=130u l=1u ng=26
Xreference2 mirror2 referencebase2 vss vss npn13G2 Nx=1
* 39 kohm
Xreferencefeed2 mirror2 referencebase2 vss rppd w=0.5u l=76.5u
Xmirrordecouple2 mirror2 vss cap_cmim w=16.33u l=16.33u
Xbasefeed2 mirror2 base2 vss rppd w=0.5u l=2u

* WIRE ESTIMATES
Xwireinput input vss cparasitic c=4f
Xwirebase1 base1 vss cparasitic c=4f
Xwireemitter1 emitter1 vss cparasitic c=4f
Xwiremiddle1 middle1 vss cparasitic c=4f
Xwireoutput1 output1 vss cparasitic c=4f
Xwirebase2 base2 vss cparasitic c=4f
Xwireemitter2 emitter2 vss cparasitic c=4f
Xwiremiddle2 middle2 vss cparasitic c=4f
Xwireoutput2 output2 vss cparasitic c=4f

.ends lna

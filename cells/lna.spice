.subckt lna rfin rfout vdd vss ib

* INPUT MATCH
* 1 pF DC block
Xinputblock rfin input cap_cmim w=25.8u l=25.8u
* base coil, Q 15 at 78.5 GHz like every coil here
Lbase1 input base1_q 55p
Rbase1 base1_q base1 1.809

* STAGE 1
* tt table, Nx=7, 1 device, 6.3 to 7.4 mA/um2 (minimum NM 2.14 dB, Re(Zsopt) 51 ohm), run at 3.1 mA
Xgain1 middle1 base1 emitter1 vss npn13G2 Nx=7
* 50 ohm / (2 pi fT), fT 221 GHz at 2.7 mA
Lemitter1 emitter1 emitter1_q 36p
Remitter1 emitter1_q vss 1.184
Xcascode1 output1 cascodebase1 middle1 vss npn13G2 Nx=7
Lload1 rail load1_q 135p
Rload1 load1_q output1 4.439
* 480 ohm lowers the interstage Q, which flattens the band and trims the cold-corner gain
Xdamp1 rail output1 vss rppd w=2u l=3.42u

* INTERSTAGE
* 30 fF, with the load coil an L match up to the stage 1 collector
Xcouple output1 base2 cap_cmim w=4.47u l=4.47u

* STAGE 2
* tt table, Nx=7, 1 device, 6.3 mA/um2, run at 2.8 mA
Xgain2 middle2 base2 emitter2 vss npn13G2 Nx=7
Lemitter2 emitter2 emitter2_q 36p
Remitter2 emitter2_q vss 1.184
Xcascode2 output2 cascodebase2 middle2 vss npn13G2 Nx=7
Lload2 rail load2_q 196p
Rload2 load2_q output2 6.445
* 2 pF DC block
Xoutputblock output2 rfout cap_cmim w=36.5u l=36.5u

* LOCAL RAIL
* 136 ohm. The divider below bleeds 3 mA from the rail and narrows its spread over supply,
* which holds every DC VCE between 0.86 V (ss_cold) and 1.39 V (ff_cold).
Xdrop vdd rail vss rppd w=10u l=4.98u
Xraildecouple rail vss cap_cmim w=36.5u l=36.5u

* CASCODE BASES
* The bases sit one VBE above 52% of the rail. The gain devices get the larger share, because
* the cascodes also carry the output swing.
* 336 and 369 ohm
Xupper rail half vss rppd w=3u l=3.62u
Xlower half vss vss rppd w=3u l=4.0u
Xhalfdecouple half vss cap_cmim w=11.55u l=11.55u
Xlevel cascodebias cascodebias half vss npn13G2 Nx=1
* 12 kohm, 100 uA, so that the cascode base currents at 125 C do not starve it
Xlevelfeed vdd cascodebias vss rppd w=0.5u l=23u
Xcascodefeed1 cascodebias cascodebase1 vss rppd w=2u l=0.5u
Xcascodedecouple1 cascodebase1 vss cap_cmim w=20u l=20u
Xcascodefeed2 cascodebias cascodebase2 vss rppd w=2u l=0.5u
Xcascodedecouple2 cascodebase2 vss cap_cmim w=20u l=20u

* BIAS MIRROR
* The kit computes as, ad, ps and pd from w and ng, so they are left out.
Xdiode ib ib vss vss sg13_hv_nmos w=4u l=1u ng=2
* 400 uA
Xmultiply mirrorgate ib vss vss sg13_hv_nmos w=16u l=1u ng=8
Xsource mirrorgate mirrorgate vdd vdd sg13_hv_pmos w=20u l=1u ng=4
* 830 uA, of which Xsteal takes 560 uA at tt. The stage current moves about three times as much
* as this source, so it is trimmed to hold 0.85 V on the cascodes at ss_cold.
Xsourcecopy mirror mirrorgate vdd vdd sg13_hv_pmos w=41.5u l=1u ng=12
* Nx=1, a seventh of a stage
Xreference mirror referencebase vss vss npn13G2 Nx=1
* 81 kohm, far above seven base feeds on purpose. Its larger base-current drop lifts the stages
* above seven times the reference where beta is low, and less gain is lost hot.
Xreferencefeed mirror referencebase vss rppd w=0.5u l=160u
Xmirrordecouple mirror vss cap_cmim w=16.33u l=16.33u
* 1.5 kohm across one VBE. It takes less current hot and more cold, and more where rppd is low,
* so stage 1 runs 4.3 mA at ss_hot, 3.1 mA at tt, 3.0 mA at ss_cold and 2.0 mA at ff_cold. The gain
* spread narrows from both ends.
Xsteal mirror vss vss rppd w=2u l=11.5u
* 2.7 kohm, so stage 1 takes most of that lift
Xbasefeed1 mirror base1 vss rppd w=0.5u l=5u
* 4 kohm
Xbasefeed2 mirror base2 vss rppd w=0.5u l=7.51u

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

.subckt lna rfin rfout vdd vss ib

* INPUT MATCH
* 1 pF DC block
Xinputblock rfin input cap_cmim w=25.8u l=25.8u
* base coil, Q 15 at 78.5 GHz like every coil here
Lbase1 input base1_q 55p
Rbase1 base1_q base1 1.809

* STAGE 1
* tt table, Nx=7, 1 device, 6.3 mA/um2 (minimum NM 2.14 dB, Re(Zsopt) 51 ohm), run at 2.7 mA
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
* tt table, Nx=7, 1 device, 6.3 mA/um2, as stage 1
Xgain2 middle2 base2 emitter2 vss npn13G2 Nx=7
Lemitter2 emitter2 emitter2_q 36p
Remitter2 emitter2_q vss 1.184
Xcascode2 output2 cascodebase2 middle2 vss npn13G2 Nx=7
Lload2 rail load2_q 190p
Rload2 load2_q output2 6.248
* 2 pF DC block
Xoutputblock output2 rfout cap_cmim w=36.5u l=36.5u

* LOCAL RAIL
* 180 ohm drops about 1.1 V, so each VCE stays between 0.9 V at ss_cold and 1.3 V at ff_cold
Xdrop vdd rail vss rppd w=10u l=6.66u
Xraildecouple rail vss cap_cmim w=36.5u l=36.5u

* CASCODE BASES
* The bases sit one VBE above half the rail, so the two VCE of a stage split the rail evenly.
Xupper rail half vss rppd w=0.5u l=3.62u
Xlower half vss vss rppd w=0.5u l=3.62u
Xhalfdecouple half vss cap_cmim w=11.55u l=11.55u
Xlevel cascodebias cascodebias half vss npn13G2 Nx=1
* 24 kohm, 50 uA
Xlevelfeed vdd cascodebias vss rppd w=0.5u l=46.4u
Xcascodefeed1 cascodebias cascodebase1 vss rppd w=2u l=0.5u
Xcascodedecouple1 cascodebase1 vss cap_cmim w=20u l=20u
Xcascodefeed2 cascodebias cascodebase2 vss rppd w=2u l=0.5u
Xcascodedecouple2 cascodebase2 vss cap_cmim w=20u l=20u

* BIAS MIRROR
* The kit computes as, ad, ps and pd from w and ng, so they are left out.
Xdiode ib ib vss vss sg13_hv_nmos w=4u l=1u ng=2
* 400 uA
Xmultiply mirrorgate ib vss vss sg13_hv_nmos w=4u l=1u ng=2 m=4
Xsource mirrorgate mirrorgate vdd vdd sg13_hv_pmos w=20u l=1u ng=4
Xsourcecopy mirror mirrorgate vdd vdd sg13_hv_pmos w=20u l=1u ng=4
* Nx=1 at the stages' density, so each stage carries seven times its current
Xreference mirror referencebase vss vss npn13G2 Nx=1
* 28 kohm is seven times a base feed, so the reference loses the same base-current drop as the stages.
Xreferencefeed mirror referencebase vss rppd w=0.5u l=54.2u
Xmirrordecouple mirror vss cap_cmim w=16.33u l=16.33u
* 4 kohm each
Xbasefeed1 mirror base1 vss rppd w=0.5u l=7.51u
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

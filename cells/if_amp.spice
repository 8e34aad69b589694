.subckt if_amp inp inn outp outn fbp fbn range long_select short_select vdd vss ib

* FEEDBACK STRINGS
* 175, 201 and 412 ohm. The input resistor matches the mixer's 175 ohm load instead of the first
* cut's 862 ohm, because its noise and the amplifier's own noise are referred through that load.
* The short-range tap sets the IF share of the range step, 9.0 dB at ff_cold with the quad held,
* which centres the whole chain's LO-on step in its row.
Xinput_p inp tap_long_p vss rppd w=4u l=2.43u
Xmiddle_p tap_long_p tap_short_p vss rppd w=2u l=1.28u
Xfeedback_p tap_short_p fbn vss rppd w=2u l=2.91u
Xinput_n inn tap_long_n vss rppd w=4u l=2.43u
Xmiddle_n tap_long_n tap_short_n vss rppd w=2u l=1.28u
Xfeedback_n tap_short_n fbp vss rppd w=2u l=2.91u

* RANGE CONTROL
Xpullup range vss vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1  ; about 5 uA into a low pin
* Two inverters, so that no switch gate hangs on the pin and its source impedance
Xinverter_p short_select range vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
Xinverter_n short_select range vss vss sg13_hv_nmos w=1u l=0.5u ng=1
Xbuffer_p long_select short_select vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
Xbuffer_n long_select short_select vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* SHORT-RANGE SHUNT
* 1.2 kohm across the mixer outputs in short range only. It lowers the mixer's load there to
* about 90 ohm, so the quad's IF swing stays small at the short-range input level.
Xshunt_p inp shunt_p vss rppd w=2u l=4.24u
Xshunt_switch shunt_p long_select shunt_n vdd sg13_hv_pmos w=40u l=0.4u ng=4
Xshunt_n shunt_n inn vss rppd w=2u l=4.24u

* RANGE SWITCHES
* Transmission gates, because the taps sit too high for the NMOS alone and too low at start-up for the PMOS alone.
* Source and drain areas are left to the kit's calculation from w and ng.
Xlong_np tap_long_p long_select gate_p vss sg13_hv_nmos w=2u l=0.45u ng=1
Xlong_pp tap_long_p short_select gate_p vdd sg13_hv_pmos w=168u l=0.4u ng=12  ; its channel noise sits in series with the gate
Xshort_np tap_short_p short_select gate_p vss sg13_hv_nmos w=3u l=0.45u ng=1
Xshort_pp tap_short_p long_select gate_p vdd sg13_hv_pmos w=20u l=0.4u ng=1  ; wider for the lower tap
Xlong_nn tap_long_n long_select gate_n vss sg13_hv_nmos w=2u l=0.45u ng=1
Xlong_pn tap_long_n short_select gate_n vdd sg13_hv_pmos w=168u l=0.4u ng=12
Xshort_nn tap_short_n short_select gate_n vss sg13_hv_nmos w=3u l=0.45u ng=1
Xshort_pn tap_short_n long_select gate_n vdd sg13_hv_pmos w=20u l=0.4u ng=1

* BIAS
Xbias_diode ib ib vss vss sg13_hv_nmos w=10u l=1u ng=2
Xtail tail ib vss vss sg13_hv_nmos w=200u l=1u ng=40  ; 2 mA
Xpbias_sink pbias ib vss vss sg13_hv_nmos w=10u l=1u ng=2
Xpbias_diode pbias pbias vdd vdd sg13_hv_pmos w=20u l=1u ng=4

* INPUT STAGE
Xpair_p first_p gate_p tail vss sg13_hv_nmos w=128u l=0.45u ng=32  ; 1 mA each, wide for the IF noise
Xpair_n first_n gate_n tail vss sg13_hv_nmos w=128u l=0.45u ng=32
Xload_p first_p load_gate vdd vdd sg13_hv_pmos w=100u l=0.4u ng=20
Xload_n first_n load_gate vdd vdd sg13_hv_pmos w=100u l=0.4u ng=20
* 20 kohm each, the first stage's common-mode sense
Xload_sense_p first_p load_gate vss rppd w=1u l=76u
Xload_sense_n first_n load_gate vss rppd w=1u l=76u

* OUTPUT STAGE
Xdrive_p outp first_p vdd vdd sg13_hv_pmos w=280u l=0.4u ng=56  ; 2.8 times the load, 2.8 mA
Xdrive_n outn first_n vdd vdd sg13_hv_pmos w=280u l=0.4u ng=56
Xsink_p outp sink_gate vss vss sg13_hv_nmos w=130u l=0.45u ng=16
Xsink_n outn sink_gate vss vss sg13_hv_nmos w=130u l=0.45u ng=16

* MILLER COMPENSATION
* 1.35 pF with 410 ohm in long range, and 0.6 pF with 80 ohm added in short range. Both grew
* with the input pair's transconductance and the long range's feedback factor, to hold the crossover.
Xnull_p outp miller_p vss rppd w=4u l=6u
Xmiller_p miller_p first_p cap_cmim w=30u l=30u
Xextra_null_p outp extra_null_p vss rppd w=4u l=1u
Xextra_p extra_p first_p cap_cmim w=20u l=20u
Xextra_on_np extra_null_p short_select extra_p vss sg13_hv_nmos w=4u l=0.45u ng=1
Xextra_on_pp extra_null_p long_select extra_p vdd sg13_hv_pmos w=8u l=0.4u ng=1
Xextra_off_np extra_p long_select first_p vss sg13_hv_nmos w=1u l=0.45u ng=1
Xextra_off_pp extra_p short_select first_p vdd sg13_hv_pmos w=1u l=0.4u ng=1
Xnull_n outn miller_n vss rppd w=4u l=6u
Xmiller_n miller_n first_n cap_cmim w=30u l=30u
Xextra_null_n outn extra_null_n vss rppd w=4u l=1u
Xextra_n extra_n first_n cap_cmim w=20u l=20u
Xextra_on_nn extra_null_n short_select extra_n vss sg13_hv_nmos w=4u l=0.45u ng=1
Xextra_on_pn extra_null_n long_select extra_n vdd sg13_hv_pmos w=8u l=0.4u ng=1
Xextra_off_nn extra_n long_select first_n vss sg13_hv_nmos w=1u l=0.45u ng=1
Xextra_off_pn extra_n short_select first_n vdd sg13_hv_pmos w=1u l=0.4u ng=1

* COMMON-MODE FEEDBACK
* The sense taps fbp and fbn, so a break there opens this loop with the differential one.
Xcm_sense_p fbp cm_sense vss rppd w=1u l=150u
Xcm_sense_n fbn cm_sense vss rppd w=1u l=150u
Xcm_bypass_p fbp cm_sense cap_cmim w=8u l=8u
Xcm_bypass_n fbn cm_sense cap_cmim w=8u l=8u
Xcm_ref_top vdd cm_ref vss rppd w=1u l=150u
Xcm_ref_bottom cm_ref vss vss rppd w=1u l=150u
Xcm_ref_cap cm_ref vss cap_cmim w=20u l=20u
Xcmfb_tail cmfb_tail pbias vdd vdd sg13_hv_pmos w=60u l=1u ng=12  ; 300 uA, wide for headroom at ss_cold
Xcmfb_sense cm_dump cm_sense cmfb_tail cmfb_tail sg13_hv_pmos w=40u l=0.4u ng=8
Xcmfb_ref sink_gate cm_ref cmfb_tail cmfb_tail sg13_hv_pmos w=40u l=0.4u ng=8
Xdump_diode cm_dump cm_dump vss vss sg13_hv_nmos w=7u l=0.45u ng=1
Xsink_diode sink_gate sink_gate vss vss sg13_hv_nmos w=7u l=0.45u ng=1  ; about 1/19 of each sink

.ends if_amp

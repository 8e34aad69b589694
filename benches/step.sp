BERMIX range step, the whole chain's step as the product of an IF part and an RF part
* RANGE acts on the mixer's RF pairs and on the IF amplifier, so the step is taken in two parts
* that meet at the quad's emitters, with the quad held switched in both. The IF part is the
* ratio between ranges at 50 MHz from the quad's emitters to the IF output, and the RF part
* the ratio between ranges at 77 GHz from RFIN to the quad's emitters. Each part has one copy
* of bias, core and IF amplifier for each range. The quad bases get a floating 0.6 V through
* 50 ohm, about the followers' output resistance, around their own bias.

* 1 Gohm from every node to ground, and a gmin ten times the default. Without them, gmin stepping
* from a cold start meets the HBTs' self-heating NaN at ff, 3.63 V and 125 C, and the operating point
* is lost. Neither moves the step in four digits at tt.
.options rshunt=1e9 gmin=1e-10

Vsupply vdd 0 {vdd}

* IF PART, LONG RANGE
Iref_il vdd iref_il 50u
Xbias_il iref_il ib_lna_il ib_lo_il ib_mix_il ib_if_il vdd 0 bias
Vs_il source_pil source_nil dc 0 ac 1
Rsp_il source_pil rfp_il 50
Rsn_il source_nil rfn_il 50
Vcm_il source_nil rfcm_il dc 0
Xcore_il lop_il lon_il rfp_il rfn_il lobp_il lobn_il mixp_il mixn_il rfcm_il long_il short_il vdd 0 ib_lo_il ib_mix_il mixer_lo
Rlop_il lop_il 0 50
Rlon_il lon_il 0 50
Vhold_il hold_pil hold_nil dc 0.6
Rholdp_il hold_pil lobp_il 50
Rholdn_il hold_nil lobn_il 50
Xif_il mixp_il mixn_il outp_il outn_il outp_il outn_il range_il long_il short_il vdd 0 ib_if_il if_amp
Vrange_il range_source_il 0 {vdd}
Rrange_il range_source_il range_il 1k
Rload_il outp_il outn_il 10k
Cloadp_il outp_il 0 2p
Cloadn_il outn_il 0 2p

* IF PART, SHORT RANGE
Iref_is vdd iref_is 50u
Xbias_is iref_is ib_lna_is ib_lo_is ib_mix_is ib_if_is vdd 0 bias
Vs_is source_pis source_nis dc 0 ac 1
Rsp_is source_pis rfp_is 50
Rsn_is source_nis rfn_is 50
Vcm_is source_nis rfcm_is dc 0
Xcore_is lop_is lon_is rfp_is rfn_is lobp_is lobn_is mixp_is mixn_is rfcm_is long_is short_is vdd 0 ib_lo_is ib_mix_is mixer_lo
Rlop_is lop_is 0 50
Rlon_is lon_is 0 50
Vhold_is hold_pis hold_nis dc 0.6
Rholdp_is hold_pis lobp_is 50
Rholdn_is hold_nis lobn_is 50
Xif_is mixp_is mixn_is outp_is outn_is outp_is outn_is range_is long_is short_is vdd 0 ib_if_is if_amp
Vrange_is range_source_is 0 0
Rrange_is range_source_is range_is 1k
Rload_is outp_is outn_is 10k
Cloadp_is outp_is 0 2p
Cloadn_is outn_is 0 2p

* RF PART, LONG RANGE
* RF from a 50 ohm port through the LNA and balun, with the wire estimates of the top level
Iref_rl vdd iref_rl 50u
Xbias_rl iref_rl ib_lna_rl ib_lo_rl ib_mix_rl ib_if_rl vdd 0 bias
Vrf_rl rfsource_rl 0 dc 0 ac 1
Rrf_rl rfsource_rl rfin_rl 50
Xlna_rl rfin_rl rf_lna_rl vdd 0 ib_lna_rl lna
Xbalun_rl rf_lna_rl rfp_rl rfn_rl rfcm_rl 0 balun
Xw_rf_rl rf_lna_rl 0 cparasitic c=4f
Xw_rfp_rl rfp_rl 0 cparasitic c=3f
Xw_rfn_rl rfn_rl 0 cparasitic c=3f
Xcore_rl lop_rl lon_rl rfp_rl rfn_rl lobp_rl lobn_rl mixp_rl mixn_rl rfcm_rl long_rl short_rl vdd 0 ib_lo_rl ib_mix_rl mixer_lo
Rlop_rl lop_rl 0 50
Rlon_rl lon_rl 0 50
Vhold_rl hold_prl hold_nrl dc 0.6
Rholdp_rl hold_prl lobp_rl 50
Rholdn_rl hold_nrl lobn_rl 50
Xif_rl mixp_rl mixn_rl outp_rl outn_rl outp_rl outn_rl range_rl long_rl short_rl vdd 0 ib_if_rl if_amp
Vrange_rl range_source_rl 0 {vdd}
Rrange_rl range_source_rl range_rl 1k
Rload_rl outp_rl outn_rl 10k
Cloadp_rl outp_rl 0 2p
Cloadn_rl outn_rl 0 2p

* RF PART, SHORT RANGE
Iref_rs vdd iref_rs 50u
Xbias_rs iref_rs ib_lna_rs ib_lo_rs ib_mix_rs ib_if_rs vdd 0 bias
Vrf_rs rfsource_rs 0 dc 0 ac 1
Rrf_rs rfsource_rs rfin_rs 50
Xlna_rs rfin_rs rf_lna_rs vdd 0 ib_lna_rs lna
Xbalun_rs rf_lna_rs rfp_rs rfn_rs rfcm_rs 0 balun
Xw_rf_rs rf_lna_rs 0 cparasitic c=4f
Xw_rfp_rs rfp_rs 0 cparasitic c=3f
Xw_rfn_rs rfn_rs 0 cparasitic c=3f
Xcore_rs lop_rs lon_rs rfp_rs rfn_rs lobp_rs lobn_rs mixp_rs mixn_rs rfcm_rs long_rs short_rs vdd 0 ib_lo_rs ib_mix_rs mixer_lo
Rlop_rs lop_rs 0 50
Rlon_rs lon_rs 0 50
Vhold_rs hold_prs hold_nrs dc 0.6
Rholdp_rs hold_prs lobp_rs 50
Rholdn_rs hold_nrs lobn_rs 50
Xif_rs mixp_rs mixn_rs outp_rs outn_rs outp_rs outn_rs range_rs long_rs short_rs vdd 0 ib_if_rs if_amp
Vrange_rs range_source_rs 0 0
Rrange_rs range_source_rs range_rs 1k
Rload_rs outp_rs outn_rs 10k
Cloadp_rs outp_rs 0 2p
Cloadn_rs outn_rs 0 2p

.control
* HELD GAIN AND IF PART AT 50 MHZ
ac lin 1 50meg 50meg
let held_long_db = db(v(outp_il,outn_il))
let held_short_db = db(v(outp_is,outn_is))
let if_long_db = db(v(outp_il,outn_il)/v(xcore_il.xmixer.quadp,xcore_il.xmixer.quadn))
let if_short_db = db(v(outp_is,outn_is)/v(xcore_is.xmixer.quadp,xcore_is.xmixer.quadn))
let if_step_db = if_long_db - if_short_db

* RF PART AT 77 GHZ
ac lin 1 77g 77g
let rf_long_db = db(v(xcore_rl.xmixer.quadp,xcore_rl.xmixer.quadn))
let rf_short_db = db(v(xcore_rs.xmixer.quadp,xcore_rs.xmixer.quadn))
let rf_step_db = rf_long_db - rf_short_db

let held_long_db = ac1.held_long_db
let held_short_db = ac1.held_short_db
let if_step_db = ac1.if_step_db
let range_step_db = if_step_db + rf_step_db
print held_long_db held_short_db if_step_db rf_step_db range_step_db
.endc
.end

BERMIX range step at 50 MHz, quad held switched
* One copy of bias, core and IF amplifier for each range, with the LO inputs terminated. The quad bases get a floating
* 0.6 V through 50 ohm, about the followers' output resistance, around their own bias.

* 1 Gohm from every node to ground. Without it, gmin stepping from a cold start meets the HBTs'
* self-heating NaN at ff, 3.63 V and 125 C, and the operating point is lost.
.options rshunt=1e9

Vsupply vdd 0 {vdd}

* LONG RANGE
Iref_l vdd iref_l 50u
Xbias_l iref_l ib_lna_l ib_lo_l ib_mix_l ib_if_l vdd 0 bias
Vs_l source_pl source_nl dc 0 ac 1
Rsp_l source_pl rfp_l 50
Rsn_l source_nl rfn_l 50
Vcm_l source_nl rfcm_l dc 0
Xcore_l lop_l lon_l rfp_l rfn_l lobp_l lobn_l mixp_l mixn_l rfcm_l vdd 0 ib_lo_l ib_mix_l mixer_lo
Rlop_l lop_l 0 50
Rlon_l lon_l 0 50
Vhold_l hold_pl hold_nl dc 0.6
Rholdp_l hold_pl lobp_l 50
Rholdn_l hold_nl lobn_l 50
Xif_l mixp_l mixn_l outp_l outn_l outp_l outn_l range_l vdd 0 ib_if_l if_amp
Vrange_l range_source_l 0 {vdd}
Rrange_l range_source_l range_l 1k
Rload_l outp_l outn_l 10k
Cloadp_l outp_l 0 2p
Cloadn_l outn_l 0 2p

* SHORT RANGE
Iref_s vdd iref_s 50u
Xbias_s iref_s ib_lna_s ib_lo_s ib_mix_s ib_if_s vdd 0 bias
Vs_s source_ps source_ns dc 0 ac 1
Rsp_s source_ps rfp_s 50
Rsn_s source_ns rfn_s 50
Vcm_s source_ns rfcm_s dc 0
Xcore_s lop_s lon_s rfp_s rfn_s lobp_s lobn_s mixp_s mixn_s rfcm_s vdd 0 ib_lo_s ib_mix_s mixer_lo
Rlop_s lop_s 0 50
Rlon_s lon_s 0 50
Vhold_s hold_ps hold_ns dc 0.6
Rholdp_s hold_ps lobp_s 50
Rholdn_s hold_ns lobn_s 50
Xif_s mixp_s mixn_s outp_s outn_s outp_s outn_s range_s vdd 0 ib_if_s if_amp
Vrange_s range_source_s 0 0
Rrange_s range_source_s range_s 1k
Rload_s outp_s outn_s 10k
Cloadp_s outp_s 0 2p
Cloadn_s outn_s 0 2p

.control
ac lin 1 50meg 50meg
let held_long_db = db(v(outp_l,outn_l))
let held_short_db = db(v(outp_s,outn_s))
let range_step_db = held_long_db - held_short_db
print held_long_db held_short_db range_step_db
.endc
.end

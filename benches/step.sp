BERMIX range step, IF part with the quad held in both ranges
* python3 -m bermix.step runs this circuit beside the whole chain with the LO running. It adds the
* kit header, the simulated netlist and the AC runs, and reads the quad's emitters from that netlist.
* Each range has its own copy of bias, core and IF amplifier. The quad bases get a floating 0.6 V
* through 50 ohm, about the followers' output resistance, around their own bias.

* 1 Gohm from every node to ground, and a gmin ten times the default. Without them, gmin stepping
* from a cold start meets the HBTs' self-heating NaN at ff, 3.63 V and 125 C, and the operating point
* is lost.
.options rshunt=1e9 gmin=1e-10

Vsupply vdd 0 {vdd}

* LONG RANGE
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

* SHORT RANGE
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
.end

.subckt bias iref ib_lna ib_lo ib_mix ib_if vdd vss

* REFERENCE DIODES
Xref_cascode iref iref ref_gate vss sg13_hv_nmos w=10u l=0.5u ng=2
Xref ref_gate ref_gate vss vss sg13_hv_nmos w=20u l=2u ng=4  ; 50 uA, iref stays under 2.1 V

* NMOS MIRRORS
* Both sinks are cascoded from the iref node, so their VDS matches the reference diode.
Xsink_master_cascode pmos_gate iref sink_master vss sg13_hv_nmos w=20u l=0.5u ng=4
Xsink_master sink_master ref_gate vss vss sg13_hv_nmos w=40u l=2u ng=8  ; 100 uA
Xsink_cascode_bias cascode_gate iref sink_cascode_bias vss sg13_hv_nmos w=10u l=0.5u ng=2
Xsink_cascode_bias_mirror sink_cascode_bias ref_gate vss vss sg13_hv_nmos w=20u l=2u ng=4  ; 50 uA

* PMOS CASCODE BIAS
Xcascode_diode cascode_gate cascode_gate vdd vdd sg13_hv_pmos w=2u l=1u ng=1  ; about 0.5 V across each PMOS source

* PMOS MASTER
Xsource_master master_drain pmos_gate vdd vdd sg13_hv_pmos w=40u l=2u ng=8
Xsource_master_cascode pmos_gate cascode_gate master_drain vdd sg13_hv_pmos w=20u l=1u ng=4

* OUTPUTS
* 100 uA each, within 1% up to vdd - 0.8 V
Xsource_lna lna_drain pmos_gate vdd vdd sg13_hv_pmos w=40u l=2u ng=8
Xsource_lna_cascode ib_lna cascode_gate lna_drain vdd sg13_hv_pmos w=20u l=1u ng=4
Xsource_lo lo_drain pmos_gate vdd vdd sg13_hv_pmos w=40u l=2u ng=8
Xsource_lo_cascode ib_lo cascode_gate lo_drain vdd sg13_hv_pmos w=20u l=1u ng=4
Xsource_mix mix_drain pmos_gate vdd vdd sg13_hv_pmos w=40u l=2u ng=8
Xsource_mix_cascode ib_mix cascode_gate mix_drain vdd sg13_hv_pmos w=20u l=1u ng=4
Xsource_if if_drain pmos_gate vdd vdd sg13_hv_pmos w=40u l=2u ng=8
Xsource_if_cascode ib_if cascode_gate if_drain vdd sg13_hv_pmos w=20u l=1u ng=4

.ends bias

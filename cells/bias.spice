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
Xsource_if if_drain pmos_gate vdd vdd sg13_hv_pmos w=40u l=2u ng=8
Xsource_if_cascode ib_if cascode_gate if_drain vdd sg13_hv_pmos w=20u l=1u ng=4

* RATIO CURRENT
* The LO buffer and the mixer set their swings and drops as a current times rppd, so their
* current is VBE/R plus dVBE/R over rppd. The rppd sheet then cancels, and the two temperature
* slopes about cancel each other. Both halves are fed from the reference, and neither is a loop.
Xsource_stack stack_drain pmos_gate vdd vdd sg13_hv_pmos w=20u l=2u ng=4  ; 50 uA
Xsource_stack_cascode stack cascode_gate stack_drain vdd sg13_hv_pmos w=10u l=1u ng=2
Xstack_upper stack stack stack_middle vss npn13G2 Nx=1
Xstack_lower stack_middle stack_middle vss vss npn13G2 Nx=1
Xvbe_resistor stack vbe_diode vss rppd w=0.5u l=44.5u  ; 23 kohm, about 31 uA
* 1 kohm under each side of the VBE mirror. Without it, gmin stepping sends the copy deep into
* saturation and the HBTs' self-heating to NaN, and the stability bench loses its operating point at tt.
Xvbe_diode vbe_diode vbe_diode vbe_diode_emitter vss npn13G2 Nx=1
Xvbe_diode_degeneration vbe_diode_emitter vss vss rppd w=0.5u l=2u
Xvbe_copy vbe_collector vbe_diode vbe_copy_emitter vss npn13G2 Nx=1
Xvbe_copy_degeneration vbe_copy_emitter vss vss rppd w=0.5u l=2u
Xvbe_cascode ratio_gate stack vbe_collector vss sg13_hv_nmos w=160u l=0.5u ng=16
Xsource_delta delta_drain pmos_gate vdd vdd sg13_hv_pmos w=10u l=2u ng=2  ; 25 uA
Xsource_delta_cascode delta_diode cascode_gate delta_drain vdd sg13_hv_pmos w=10u l=1u ng=2
Xdelta_diode delta_diode delta_diode vss vss npn13G2 Nx=1
Xdelta_copy delta_collector delta_diode delta_emitter vss npn13G2 Nx=8
Xdelta_resistor delta_emitter vss vss rppd w=0.5u l=6u  ; 3.1 kohm, about 19 uA
Xdelta_cascode ratio_gate stack delta_collector vss sg13_hv_nmos w=160u l=0.5u ng=16
Xratio_master ratio_drain ratio_gate vdd vdd sg13_hv_pmos w=20u l=2u ng=4
Xratio_master_cascode ratio_gate cascode_gate ratio_drain vdd sg13_hv_pmos w=10u l=1u ng=2
* The LO swing at 77 GHz is partly set by capacitance, so it grows with the rppd sheet only about as
* R^0.3 at a fixed current. ib_lo is therefore half ratio current and half reference current, 106 uA.
Xsource_lo lo_drain ratio_gate vdd vdd sg13_hv_pmos w=21.2u l=2u ng=4
Xsource_lo_cascode ib_lo cascode_gate lo_drain vdd sg13_hv_pmos w=10u l=1u ng=2
Xsource_lo_flat lo_flat_drain pmos_gate vdd vdd sg13_hv_pmos w=21.2u l=2u ng=4
Xsource_lo_flat_cascode ib_lo cascode_gate lo_flat_drain vdd sg13_hv_pmos w=10u l=1u ng=2
Xsource_mix mix_drain ratio_gate vdd vdd sg13_hv_pmos w=40u l=2u ng=8
Xsource_mix_cascode ib_mix cascode_gate mix_drain vdd sg13_hv_pmos w=20u l=1u ng=4

.ends bias

startup bench

.options method=gear rshunt=1e9 gmin=1e-10

* OPERATING POINT AIDS
* The amplifier, mixer and bias together defeat gmin stepping from a cold start, mostly at ff_cold.
* Starting values near the solution, 1 Gohm from each node to ground and a gmin ten times the
* default let it converge, the gmin at ff, 3.63 V and 125 C.
.nodeset v(out_long_p)={vdd/2} v(out_long_n)={vdd/2} v(out_short_p)={vdd/2} v(out_short_n)={vdd/2}
.nodeset v(xlong.ifp)={vdd-0.48} v(xlong.ifn)={vdd-0.48} v(xlong.xamp.gate_p)={vdd-0.68} v(xlong.xamp.gate_n)={vdd-0.68} v(xlong.xamp.tail)={vdd-1.93}
.nodeset v(xlong.xamp.first_p)={vdd-1.1} v(xlong.xamp.first_n)={vdd-1.1} v(xlong.xamp.load_gate)={vdd-1.1} v(xlong.xamp.sink_gate)=1.0
.nodeset v(xlong.xamp.cm_sense)={vdd/2} v(xlong.xamp.cmfb_tail)={vdd-0.7} v(xlong.xamp.pbias)={vdd-1.23}
.nodeset v(xlong.xbias.pmos_gate)={vdd-1.25} v(xlong.xbias.cascode_gate)={vdd-1.95} v(xlong.xbias.ref_gate)=0.92 v(xlong.iref)=1.95
.nodeset v(xshort.ifp)={vdd-0.48} v(xshort.ifn)={vdd-0.48} v(xshort.xamp.gate_p)={vdd-1.15} v(xshort.xamp.gate_n)={vdd-1.15} v(xshort.xamp.tail)={vdd-2.33}
.nodeset v(xshort.xamp.first_p)={vdd-1.1} v(xshort.xamp.first_n)={vdd-1.1} v(xshort.xamp.load_gate)={vdd-1.1} v(xshort.xamp.sink_gate)=1.0
.nodeset v(xshort.xamp.cm_sense)={vdd/2} v(xshort.xamp.cmfb_tail)={vdd-0.7} v(xshort.xamp.pbias)={vdd-1.23}
.nodeset v(xshort.xbias.pmos_gate)={vdd-1.25} v(xshort.xbias.cascode_gate)={vdd-1.95} v(xshort.xbias.ref_gate)=0.92 v(xshort.iref)=1.95

* IF CHANNEL WITH ITS MIXER AND BIAS
* The reference current rises with the supply, as a bench reference would.
.subckt channel outp outn range vdd
iref vdd iref dc 50u pwl(0 0 1u 50u)
Xbias iref ib_lna ib_lo ib_mix ib_if vdd 0 bias
Xlna_load ib_lna ib_lna 0 0 sg13_hv_nmos w=10u l=1u ng=2
Xcore lo_p lo_n rf_common rf_common hold_p hold_n ifp ifn rf_common long_select short_select vdd 0 ib_lo ib_mix mixer_lo
rlo_p lo_p 0 50
rlo_n lo_n 0 50
vhold hold_source_p hold_source_n dc 0.6
rhold_p hold_source_p hold_p 50
rhold_n hold_source_n hold_n 50
Xamp ifp ifn outp outn outp outn range long_select short_select vdd 0 ib_if if_amp
rload outp outn 10k
cload_p outp 0 2p
cload_n outn 0 2p
.ends channel

* SUPPLY AND RANGE
* The plain operating point takes the dc values. The transient takes its own operating point at
* zero supply, so every node starts at 0 V.
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
rrange_long vdd range_long 10k
rrange_short range_short 0 10k

Xlong out_long_p out_long_n range_long vdd channel
Xshort out_short_p out_short_n range_short vdd channel

.control
* OPERATING POINT
op
let cm_op_long = (v(out_long_p) + v(out_long_n))/2
let cm_op_short = (v(out_short_p) + v(out_short_n))/2

* SUPPLY RAMP FROM DISCHARGED NODES
tran 2n 5u
let last = length(time) - 1
let cm_long = (v(out_long_p)[last] + v(out_long_n)[last])/2
let cm_short = (v(out_short_p)[last] + v(out_short_n)[last])/2
let error_long = abs(cm_long - op1.cm_op_long)
let error_short = abs(cm_short - op1.cm_op_short)
if error_long gt error_short
  let cm_error_mv = 1000*error_long
else
  let cm_error_mv = 1000*error_short
end
echo "cm_long_v = $&cm_long"
echo "cm_short_v = $&cm_short"
echo "cm_error_mv = $&cm_error_mv"
.endc

.end

BERMIX whole chain, long-range conversion gain and short-range headroom
.include cells/bermix.spice

* -40 dBm and -28 dBm available from 50 ohm
.param rf_emf=6.325e-3 range_level={vdd}

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Iref vdd iref 50u

* RF 77.1 GHz FROM 50 OHM
Vrf rfsrc 0 dc 0 sin(0 {rf_emf} 77.1g)
Rrf rfsrc rfin 50

* LO 77 GHZ, 0 DBM FROM 100 OHM DIFFERENTIAL
Vlop lop_source 0 dc 0 sin(0 0.4472 77g)
Rlop lop_source lop 50
Vlon lon_source 0 dc 0 sin(0 -0.4472 77g)
Rlon lon_source lon 50

* RANGE PIN
Vrange range_source 0 {range_level}
Rrange range_source range 1k

* IF LOAD
Rload ifp ifn 10k
Cloadp ifp 0 2p
Cloadn ifn 0 2p

Xchip rfin lop lon ifp ifn range iref vdd 0 bermix

* SAVED NODES, written by python3 -m bermix.chain --update-deck
.save v(ifp) v(ifn) v(rfsrc) i(vsupply) v(xchip.lobp) v(xchip.lobn)
.save v(xchip.xlna.middle1) v(xchip.xlna.emitter1) v(xchip.xlna.output1) v(xchip.xlna.middle2) v(xchip.xlna.emitter2) v(xchip.xlna.output2)
.save v(xchip.xlna.cascodebias) v(xchip.xlna.half) v(xchip.xlna.mirror) v(xchip.xcore.xlo.collectorn) v(xchip.xcore.xlo.tail) v(xchip.xcore.xlo.collectorp)
.save v(xchip.xcore.xlo.rail) v(xchip.xcore.xlo.emitterp) v(xchip.xcore.xlo.emittern) v(xchip.mixp) v(xchip.xcore.xmixer.quadp) v(xchip.mixn)
.save v(xchip.xcore.xmixer.quadn) v(xchip.xcore.xmixer.emitterp) v(xchip.xcore.xmixer.emittern) v(vdd) v(xchip.xcore.xmixer.shiftquad) v(xchip.xcore.xmixer.quadbias)
.save v(xchip.xcore.xmixer.quadlevel) v(xchip.xcore.xmixer.shiftrf) v(xchip.rfcm) v(xchip.xcore.xmixer.rflevel)
* END OF SAVED NODES

.control
set filetype=binary
op
write op.raw
tran 0.5p 15n 0 0.5p
write long.raw
alterparam rf_emf=2.518e-2
alterparam range_level=0
reset
tran 0.5p 5n 0 0.5p
write short.raw
.endc
.end

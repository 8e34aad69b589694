BERMIX drawn core, HBT headroom and LO swing at the quad bases
* RF at -28 dBm available at RFIN, through the LNA and balun, in short range, with the IF
* amplifier as the core's load. Each LO frequency runs 2.5 ns: the largest VCE of the 77 GHz
* run was the same over its first 2.5 ns as over 13 ns at all four corners (note "Run times").
.param lo_hz=77g rf_hz=77.1g rf_emf=2.518e-2

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref ib_lna ib_lo ib_mix ib_if vdd 0 bias

* RF FROM 50 OHM, LNA AND BALUN
Vrf rfsrc 0 dc 0 sin(0 {rf_emf} {rf_hz})
Rrf rfsrc rfin 50
Xlna rfin rf_lna vdd 0 ib_lna lna
Xbalun rf_lna rfp rfn rfcm 0 balun

* LO, 0 DBM FROM 100 OHM DIFFERENTIAL
Vlop lop_source 0 dc 0 sin(0 0.4472 {lo_hz})
Rlop lop_source lop 50
Vlon lon_source 0 dc 0 sin(0 -0.4472 {lo_hz})
Rlon lon_source lon 50

* DRAWN CORE
Xdut lop lon rfp rfn lobp lobn mixp mixn rfcm long_select short_select vdd 0 ib_lo ib_mix mixer_lo

* IF AMPLIFIER IN SHORT RANGE, WITH ITS LOAD
Xif mixp mixn ifp ifn ifp ifn range long_select short_select vdd 0 ib_if if_amp
Rrange range 0 1k
Rload ifp ifn 10k
Cloadp ifp 0 2p
Cloadn ifn 0 2p

* WIRE ESTIMATES OUTSIDE THE CORE
Xw_rf rf_lna 0 cparasitic c=4f
Xw_rfp rfp 0 cparasitic c=3f
Xw_rfn rfn 0 cparasitic c=3f
Xw_mixp mixp 0 cparasitic c=10f
Xw_mixn mixn 0 cparasitic c=10f
Xw_ifp ifp 0 cparasitic c=15f
Xw_ifn ifn 0 cparasitic c=15f
Xw_ib1 ib_lna 0 cparasitic c=30f
Xw_ib2 ib_lo 0 cparasitic c=30f
Xw_ib3 ib_mix 0 cparasitic c=30f
Xw_ib4 ib_if 0 cparasitic c=30f

* SAVED NODES, written by python3 -m bermix.core --update-deck
.save v(lobp) v(lobn) v(rfp) v(rfn) v(mixp) v(mixn)
.save v(xdut.xlo.collectorn) v(xdut.xlo.tail) v(xdut.xlo.collectorp) v(xdut.xlo.rail) v(xdut.xlo.emitterp) v(xdut.xlo.emittern)
.save v(xdut.xmixer.quadp) v(xdut.xmixer.quadn) v(xdut.xmixer.emitterp) v(xdut.xmixer.emittern) v(xdut.xmixer.emittersp) v(xdut.xmixer.emittersn)
.save v(vdd) v(xdut.xmixer.shiftquad) v(xdut.xmixer.quadbias) v(xdut.xmixer.quadlevel) v(xdut.xmixer.shiftrf) v(rfcm)
.save v(xdut.xmixer.rflevel)
* END OF SAVED NODES

.control
set filetype=binary
tran 0.5p 2.5n 0 0.5p
write run77.raw
alterparam lo_hz=76g
alterparam rf_hz=76.1g
reset
tran 0.5p 2.5n 0 0.5p
write run76.raw
alterparam lo_hz=81g
alterparam rf_hz=81.1g
reset
tran 0.5p 2.5n 0 0.5p
write run81.raw
.endc
.end

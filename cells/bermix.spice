.subckt bermix rfin lop lon ifp ifn range iref vdd vss

* RF PATH
Xlna rfin rf_lna vdd vss ib_lna lna
Xbalun rf_lna rfp rfn rfcm vss balun
Xif mixp mixn ifp ifn ifp ifn range long_select short_select vdd vss ib_if if_amp

* DRAWN CORE
Xcore lop lon rfp rfn lobp lobn mixp mixn rfcm long_select short_select vdd vss ib_lo ib_mix mixer_lo

* BIAS
Xbias iref ib_lna ib_lo ib_mix ib_if vdd vss bias

* WIRE ESTIMATES
* LNA to balun, 40 um of top metal
Xw_rf rf_lna vss cparasitic c=4f
* balun to the RF pair, 30 um a side
Xw_rfp rfp vss cparasitic c=3f
Xw_rfn rfn vss cparasitic c=3f
* mixer to IF amplifier, 100 um a side
Xw_mixp mixp vss cparasitic c=10f
Xw_mixn mixn vss cparasitic c=10f
* IF outputs to the pads, 150 um a side
Xw_ifp ifp vss cparasitic c=15f
Xw_ifn ifn vss cparasitic c=15f
* bias lines, 300 um each
Xw_ib1 ib_lna vss cparasitic c=30f
Xw_ib2 ib_lo vss cparasitic c=30f
Xw_ib3 ib_mix vss cparasitic c=30f
Xw_ib4 ib_if vss cparasitic c=30f
.ends bermix

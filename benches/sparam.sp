LNA and balun into the held mixer, S-parameters and gain from 76 to 81 GHz

* 1 Gohm from every node to ground and a gmin ten times the default, as in the chain, step,
* stability, start-up and noise benches. Without the gmin, gmin stepping from a cold start met the
* HBTs' self-heating NaN at ff, 3.63 V and 125 C once the short pair had its base resistors and
* the LNA's cascode bases sat at 54% of its rail.
.options rshunt=1e9 gmin=1e-10

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref iblna iblo ibmix ibif vdd 0 bias

* PORTS
Vrf rfin 0 dc 0 ac 1 portnum 1 z0 50
* ngspice needs a second port for .sp; this one is left open
Vspare spare 0 dc 0 ac 0 portnum 2 z0 50

* RF PATH
Xlna rfin rflna vdd 0 iblna lna
Xbalun rflna rfp rfn rfcm 0 balun
Xcore lop lon rfp rfn lobp lobn ifp ifn rfcm vdd 0 vdd 0 iblo ibmix mixer_lo
Rlop lop 0 50
Rlon lon 0 50

* QUAD HELD
Vhold holdp holdn dc 0.6
Rholdp holdp lobp 50
Rholdn holdn lobn 50

* WIRE ESTIMATES
Xwrflna rflna 0 cparasitic c=4f
Xwrfp rfp 0 cparasitic c=3f
Xwrfn rfn 0 cparasitic c=3f

.control
* S11
sp lin 51 76e9 81e9
let s11 = db(s_1_1)
let s11max = vecmax(s11)
let s11at77 = s11[10]
echo "s11_max_db = $&s11max"
echo "s11_77_db = $&s11at77"

* GAIN
* The port's available amplitude is half its ac value.
ac lin 51 76e9 81e9
let gain = db((v(rfp) - v(rfn)) / 0.5)
let gainat77 = gain[10]
let gainrel = vecmin(gain) - gainat77
echo "gain_77_db = $&gainat77"
echo "gain_rel_min_db = $&gainrel"
.endc

.end

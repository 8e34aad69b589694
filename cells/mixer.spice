.subckt mixer rfp rfn lobp lobn ifp ifn rfcm vdd vss ib

* LOADS
* 150 ohm, 3.2 mA each with the IF amplifier's string
Xloadp vdd ifp vss rppd w=8u l=4.35u
Xloadn vdd ifn vss rppd w=8u l=4.35u
* IF pole near 3.5 GHz
Xfilterp ifp vss cap_cmim w=14u l=14u
Xfiltern ifn vss cap_cmim w=14u l=14u

* QUAD
* 1.5 mA each at rest
Xquad1 ifp lobp quadp vss npn13G2 Nx=2
Xquad2 ifn lobn quadp vss npn13G2 Nx=2
Xquad3 ifn lobp quadn vss npn13G2 Nx=2
Xquad4 ifp lobn quadn vss npn13G2 Nx=2
* 1 kohm
Xbiasp quadbias lobp vss rppd w=1u l=3.6u
Xbiasn quadbias lobn vss rppd w=1u l=3.6u

* RF PAIR
* 3 mA each, 0.75 mA an emitter
Xrfp quadp rfp emitterp vss npn13G2 Nx=4
Xrfn quadn rfn emittern vss npn13G2 Nx=4
* 20 ohm
Xdegenerationp emitterp tail vss rppd w=10u l=0.5u
Xdegenerationn emittern tail vss rppd w=10u l=0.5u

* TAIL AND MIRROR
Xdiode ib ib vss vss sg13_hv_nmos w=20u l=1u ng=2
* 6 mA, long channel for output resistance, few wide fingers for a small extraction
Xtail tail ib vss vss sg13_hv_nmos w=1248u l=1u ng=24
* 200 uA each
Xsinkquad quadlevel ib vss vss sg13_hv_nmos w=40u l=1u ng=4
Xsinkrf rflevel ib vss vss sg13_hv_nmos w=40u l=1u ng=4
* 50 uA
Xfeed feedgate ib vss vss sg13_hv_nmos w=10u l=1u ng=1
Xpdiode feedgate feedgate vdd vdd sg13_hv_pmos w=10u l=1u ng=2
* 40 uA each
Xpquad quadbias feedgate vdd vdd sg13_hv_pmos w=8u l=1u ng=2
Xprf rfcm feedgate vdd vdd sg13_hv_pmos w=8u l=1u ng=2

* BASE BIAS
* Each diode pair cancels its VBE, so a base bias sits one resistor drop below vdd at low impedance.
* The quad VCE is then one VBE plus the small excess of this drop over the load drop, which keeps the rppd corners out of it.
Xtopquad vdd vdd shiftquad vss npn13G2 Nx=1
Xdropquad shiftquad quadlevel vss rppd w=1u l=12.9u
Xreplicaquad quadbias quadbias quadlevel vss npn13G2 Nx=1
Xtoprf vdd vdd shiftrf vss npn13G2 Nx=1
Xdroprf shiftrf rflevel vss rppd w=1u l=30.2u
Xreplicarf rfcm rfcm rflevel vss npn13G2 Nx=1
Xdecouplequad quadbias vss cap_cmim w=25u l=25u
Xdecouplerf rfcm vss cap_cmim w=25u l=25u

.ends mixer

.subckt mixer rfp rfn lobp lobn ifp ifn rfcm long_select short_select vdd vss ib

* LOADS
* 175 ohm, 3.9 mA each with the IF amplifier's string. A larger load would need a bleed to hold
* the drop, and a bleed lets the quad clip on the RF swing.
Xloadp vdd ifp vss rppd w=8u l=5.12u  ; 175 ohm on a 6 mA tail, for the IF amplifier's referred noise
Xloadn vdd ifn vss rppd w=8u l=5.12u
* IF pole near 6 GHz
Xfilterp ifp vss cap_cmim w=12u l=12u
Xfiltern ifn vss cap_cmim w=12u l=12u

* QUAD
* 1.5 mA each at rest
Xquad1 ifp lobp quadp vss npn13G2 Nx=2
Xquad2 ifn lobn quadp vss npn13G2 Nx=2
Xquad3 ifn lobp quadn vss npn13G2 Nx=2
Xquad4 ifp lobn quadn vss npn13G2 Nx=2
* 1 kohm
Xbiasp quadbias lobp vss rppd w=1u l=3.6u
Xbiasn quadbias lobn vss rppd w=1u l=3.6u

* RF PAIRS
* RANGE picks one pair by its tail, so no switch sits on an RF node. The long-range pair has little
* degeneration for its noise.
* Both run at 6 mA, so the loads, the quad and the IF amplifier see one operating point in both ranges.
Xrfp quadp rfp emitterp vss npn13G2 Nx=4
Xrfn quadn rfn emittern vss npn13G2 Nx=4
Xdegenerationp emitterp tail vss rppd w=14u l=0.5u  ; 14 ohm
Xdegenerationn emittern tail vss rppd w=14u l=0.5u
* At 77 GHz the pairs' current gain is only fT/f (3 to 6 over the corners), and it acts on the
* long pair through its small emitter impedance, so the step follows fT. The base resistors give
* the short pair a larger share of base impedance, so it follows fT more closely too. They cost
* about 0.3 dB of long-range gain, through the off pair's junctions.
Xrfsp quadp basesp emittersp vss npn13G2 Nx=1  ; off in long range, a quarter of the long pair's junctions
Xrfsn quadn basesn emittersn vss npn13G2 Nx=1
Xbasesp rfp basesp vss rppd w=2.3u l=0.5u  ; 85 ohm
Xbasesn rfn basesn vss rppd w=2.3u l=0.5u
Xdegenerationsp emittersp tailshort vss rppd w=10u l=0.86u  ; 29 ohm
Xdegenerationsn emittersn tailshort vss rppd w=10u l=0.86u

* TAILS AND MIRROR
Xdiode ib ib vss vss sg13_hv_nmos w=20u l=1u ng=2
* 6 mA each, long channel for output resistance. Few wide fingers keep the extraction small, and the
* widths of these and of the other sinks are trimmed on the extraction as in the LO buffer.
Xtail tail gatelong vss vss sg13_hv_nmos w=1280.52u l=1u ng=12
Xtailshort tailshort gateshort vss vss sg13_hv_nmos w=1280.52u l=1u ng=12
* The off tail's gate is pulled to vss, so its pair carries no current.
Xpasslong ib long_select gatelong vss sg13_hv_nmos w=2u l=1u ng=1
Xofflong gatelong short_select vss vss sg13_hv_nmos w=2u l=1u ng=1
Xpassshort ib short_select gateshort vss sg13_hv_nmos w=2u l=1u ng=1
Xoffshort gateshort long_select vss vss sg13_hv_nmos w=2u l=1u ng=1
* 200 uA
Xsinkquad quadlevel ib vss vss sg13_hv_nmos w=40u l=1u ng=4
* 20 uA more in short range, so the quad bases sit 0.09 V lower. The short-range pair's higher VBE
* would otherwise put its VCE that much above the long-range pair's.
Xsinkquadshort quadlevel gateshort vss vss sg13_hv_nmos w=4u l=1u ng=1
* 1 mA, so that the RF pair's base current (20 to 60 uA over the corners) moves the RF drop by
* only a few percent. At 200 uA it moved it by 0.2 V and cut the RF pair VCE at ff_cold.
Xsinkrf rflevel ib vss vss sg13_hv_nmos w=205.36u l=1u ng=2
* 50 uA
Xfeed feedgate ib vss vss sg13_hv_nmos w=10u l=1u ng=1
Xpdiode feedgate feedgate vdd vdd sg13_hv_pmos w=10u l=1u ng=2
* 80 uA and 200 uA, each above the base current it must carry at 125 C, where beta is lowest
Xpquad quadbias feedgate vdd vdd sg13_hv_pmos w=16.41u l=1u ng=1
Xprf rfcm feedgate vdd vdd sg13_hv_pmos w=40.42u l=1u ng=1

* BASE BIAS
* Each diode pair cancels its VBE, so a base bias sits one resistor drop below vdd at low impedance.
* The quad VCE is then one VBE plus the small excess of this drop over the load drop, which keeps the rppd corners out of it.
* The RF drop is 0.93 V above the quad drop, for 0.85 V of RF pair VCE at ff_cold.
Xtopquad vdd vdd shiftquad vss npn13G2 Nx=1
Xdropquad shiftquad quadlevel vss rppd w=1u l=18.35u
Xreplicaquad quadbias quadbias quadlevel vss npn13G2 Nx=1
Xtoprf vdd vdd shiftrf vss npn13G2 Nx=1
Xdroprf shiftrf rflevel vss rppd w=2u l=15.8u
Xreplicarf rfcm rfcm rflevel vss npn13G2 Nx=1
Xdecouplequad quadbias vss cap_cmim w=25u l=25u
Xdecouplerf rfcm vss cap_cmim w=25u l=25u

.ends mixer

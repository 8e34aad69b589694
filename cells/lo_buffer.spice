.subckt lo_buffer lop lon lobp lobn vdd vss ib

* INPUT
Xblockp lop basep cap_cmim w=20u l=20u
Xblockn lon basen cap_cmim w=20u l=20u
* 72 ohm a side. The pair's capacitive input already sets the LO port's match, and the higher
* value gives the pair about 10% more LO on the extraction.
Xtermp basep tap vss rppd w=8u l=1.95u
Xtermn basen tap vss rppd w=8u l=1.95u
* The pair bases sit about 0.55 V below vdd on 106 uA of ib_lo, so the collector swing keeps the pair VCE
* under 1.45 V at -40 C with the larger LO of that current, and the pair keeps 0.9 V at 2.97 V and -40 C.
Xtapdrop vdd tap vss rppd w=1u l=8.2u
Xtapdecouple tap vss cap_cmim w=20u l=20u

* PAIR
* 115 ohm, 4.4 mA a side. The larger drop gives more LO at 77 GHz, and the tap and rail drops
* move with it to hold the pair and follower VCE.
Xloadp vdd collectorp vss rppd w=8u l=3.2u
Xloadn vdd collectorn vss rppd w=8u l=3.2u
* 1.5 mA an emitter. Nx=3 drives the collector load harder at 77 GHz than Nx=2 near peak fT.
Xpairp collectorn basep tail vss npn13G2 Nx=3
Xpairn collectorp basen tail vss npn13G2 Nx=3

* FOLLOWERS
* 45 ohm rail drop. The follower VCE peaks in the first LO cycle, about 0.2 V above its steady
* swing, and this drop keeps that peak clear of 1.45 V at ff_cold.
Xrail vdd rail vss rppd w=10u l=1.5u
Xraildecouple rail vss cap_cmim w=20u l=20u
* 6 mA each, 1.5 mA an emitter. The extracted quad-base wiring needs the lower output impedance.
Xfollowerp rail collectorp emitterp vss npn13G2 Nx=4
Xfollowern rail collectorn emittern vss npn13G2 Nx=4
* The sink drain capacitance slew-limits the followers at 77 GHz, so 175 ohm isolates it. The
* drop stays near 1 V at 6 mA to leave the sinks saturated at ss_cold.
Xisolatep emitterp sinkp vss rppd w=4u l=2.4u
Xisolaten emittern sinkn vss rppd w=4u l=2.4u
Xcouplep emitterp lobp cap_cmim w=18u l=18u
Xcouplen emittern lobn cap_cmim w=18u l=18u

* SINKS
* The kit's subcircuit computes as, ad, ps and pd from w and ng, so they are left at zero here and in the mixer.
Xdiode ib ib vss vss sg13_hv_nmos w=10u l=1u ng=2
* 8.8 mA. Every drawn finger is one extracted device that each time point evaluates, so the sinks
* have few wide fingers. A wide finger carries less current a micron than the diode's 5 um fingers,
* so each sink's width is trimmed on the extraction to the current of the narrower fingers.
Xtail tail ib vss vss sg13_hv_nmos w=945.44u l=1u ng=8
* 6 mA each
Xsinkp sinkp ib vss vss sg13_hv_nmos w=645.3u l=1u ng=6
Xsinkn sinkn ib vss vss sg13_hv_nmos w=645.3u l=1u ng=6
* 200 uA
Xsinktap tap ib vss vss sg13_hv_nmos w=20u l=1u ng=4

.ends lo_buffer

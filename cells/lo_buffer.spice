.subckt lo_buffer lop lon lobp lobn vdd vss ib

* INPUT
Xblockp lop basep cap_cmim w=20u l=20u
Xblockn lon basen cap_cmim w=20u l=20u
* 50 ohm a side
Xtermp basep tap vss rppd w=8u l=1.3u
Xtermn basen tap vss rppd w=8u l=1.3u
* The pair bases sit only about 0.3 V below vdd, so the collector swing keeps the pair VCE under 1.35 V at 3.63 V and -40 C.
Xtapdrop vdd tap vss rppd w=1u l=5u
Xtapdecouple tap vss cap_cmim w=20u l=20u

* PAIR
* 74 ohm, 4 mA a side
Xloadp vdd collectorp vss rppd w=8u l=2u
Xloadn vdd collectorn vss rppd w=8u l=2u
* 2 mA an emitter, near peak fT
Xpairp collectorn basep tail vss npn13G2 Nx=2
Xpairn collectorp basen tail vss npn13G2 Nx=2

* FOLLOWERS
* 40 ohm rail drop
Xrail vdd rail vss rppd w=10u l=1.3u
Xraildecouple rail vss cap_cmim w=20u l=20u
* 4 mA each
Xfollowerp rail collectorp emitterp vss npn13G2 Nx=3
Xfollowern rail collectorn emittern vss npn13G2 Nx=3
* The sink drain capacitance slew-limits the followers at 77 GHz, so 250 ohm isolates it.
Xisolatep emitterp sinkp vss rppd w=4u l=3.6u
Xisolaten emittern sinkn vss rppd w=4u l=3.6u
Xcouplep emitterp lobp cap_cmim w=18u l=18u
Xcouplen emittern lobn cap_cmim w=18u l=18u

* SINKS
* The kit's subcircuit computes as, ad, ps and pd from w and ng, so they are left at zero here and in the mixer.
Xdiode ib ib vss vss sg13_hv_nmos w=10u l=1u ng=2
* 8 mA. Few wide fingers keep the extraction small; they carry about 5% less current a micron than
* the diode's 5 um fingers, hence the extra width.
Xtail tail ib vss vss sg13_hv_nmos w=844u l=1u ng=16
* 4 mA each
Xsinkp sinkp ib vss vss sg13_hv_nmos w=422u l=1u ng=8
Xsinkn sinkn ib vss vss sg13_hv_nmos w=422u l=1u ng=8
* 200 uA
Xsinktap tap ib vss vss sg13_hv_nmos w=20u l=1u ng=4

.ends lo_buffer

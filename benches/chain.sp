BERMIX whole chain, long-range conversion gain and short-range headroom
* python3 -m bermix.chain runs this circuit. It adds the kit header, the simulated netlist and
* the top level, the parameters of the run, a .save line for every HBT terminal of that netlist,
* and the analyses.

* OPERATING POINT AIDS
* 1 Gohm from every node to ground and a gmin ten times the default, as in the step, stability,
* start-up and noise benches. With the ratio current in the bias cell, the operating point at
* ff, 3.63 V and 125 C met the HBTs' self-heating NaN even from the 27 C starting values.
.options rshunt=1e9 gmin=1e-10

* STEP CONTROL
* The truncation-error tolerance is ten times the default, so the 0.4 ps maximum step that
* bermix/chain.py gives every run sets the step and no point is rejected. With the default, a
* third of the points were rejected (doc/notes/run_times.md).
.options trtol=70

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Iref vdd iref 50u

* RF FROM 50 OHM
Vrf rfsrc 0 dc 0 sin(0 {rf_emf} {rf_hz})
Rrf rfsrc rfin 50

* LO, 0 DBM FROM 100 OHM DIFFERENTIAL
Vlop lop_source 0 dc 0 sin(0 0.4472 {lo_hz})
Rlop lop_source lop 50
Vlon lon_source 0 dc 0 sin(0 -0.4472 {lo_hz})
Rlon lon_source lon 50

* RANGE PIN
Vrange range_source 0 {range_level}
Rrange range_source range 1k

* IF LOAD
Rload ifp ifn 10k
Cloadp ifp 0 2p
Cloadn ifn 0 2p

Xchip rfin lop lon ifp ifn range iref vdd 0 bermix
.end

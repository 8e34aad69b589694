BERMIX IF output offset with the LO running

* OPERATING POINT AID
* Some mismatch samples stop in gmin stepping on an HBT's self-heating (NaN). 1 Gohm from every
* node to ground lets them converge, and moves the other samples' offsets by under 0.03 mV.
.options rshunt=1e9

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref ib_lna ib_lo ib_mix ib_if vdd 0 bias

* LO 77 GHZ, 0 DBM FROM 100 OHM DIFFERENTIAL
Vlop lop_source 0 dc 0 sin(0 0.4472 77g)
Rlop lop_source lop 50
Vlon lon_source 0 dc 0 sin(0 -0.4472 77g)
Rlon lon_source lon 50

* RF PORT TERMINATED, 50 OHM DIFFERENTIAL
Rtermp rfcm rfp 25
Rtermn rfcm rfn 25

Xcore lop lon rfp rfn lobp lobn mixp mixn rfcm long_select short_select vdd 0 ib_lo ib_mix mixer_lo

* IF AMPLIFIER, LONG RANGE, WITH ITS LOAD
Xif mixp mixn outp outn outp outn range long_select short_select vdd 0 ib_if if_amp
Vrange range_source 0 {vdd}
Rrange range_source range 1k
Rload outp outn 10k
Cloadp outp 0 2p
Cloadn outn 0 2p

.save v(outp) v(outn)

.control
* The operating point has the quad balanced, where the offset is about ten times larger. It
* decays within about 1 ns of the LO starting, and 154 LO periods from 3 to 5 ns are averaged.
* Against 4 to 7 ns that moved eight samples by 0.5 mV at most and their sigma by 0.8%, and a 1 ps
* step in place of 0.5 ps moved them by 0.5 mV at most and their sigma by 0.1%.
tran 1p 5n 0 1p
let difference = v(outp) - v(outn)
meas tran offset_v avg difference from=3n to=5n
let if_offset_mv = 1000*offset_v
echo "if_offset_mv = $&if_offset_mv"
.endc
.end

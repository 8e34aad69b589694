.subckt mixer_lo lop lon rfp rfn lobp lobn ifp ifn rfcm long_select short_select vdd vss ib_lo ib_mix

* The two blocks abut in the drawn core, with the coupling capacitors next to the quad bases.
Xlo lop lon lobp lobn vdd vss ib_lo lo_buffer
Xmixer rfp rfn lobp lobn ifp ifn rfcm long_select short_select vdd vss ib_mix mixer

.ends mixer_lo

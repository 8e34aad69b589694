* A flat core in the naming of an extraction, with the four quad devices in a shuffled order
.subckt mixer_lo lop lon rfp rfn lobp lobn ifp ifn rfcm long_select short_select vdd vss ib_lo ib_mix
X0 ifn lobp xmixer_quadn vss npn13G2 Nx=2 le=0.9u we=0.07u
X1 ifp lobn xmixer_quadn vss npn13G2 Nx=2 le=0.9u we=0.07u
X2 ifp lobp xmixer_quadp vss npn13G2 Nx=2 le=0.9u we=0.07u
X3 ifn lobn xmixer_quadp vss npn13G2 Nx=2 le=0.9u we=0.07u
X4 xmixer_quadp rfp xmixer_emitterp vss npn13G2 Nx=4 le=0.9u we=0.07u
X5 xlo_collectorn lop xlo_tail vss npn13G2 Nx=2 le=0.9u we=0.07u
C0 xmixer_quadp vss 1.2f
.ends mixer_lo

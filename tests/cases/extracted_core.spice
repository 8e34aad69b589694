* A flat core in the naming of an extraction, where the net n of instance x1 becomes x1_n
.subckt mixer_lo lop lon rfp rfn lobp lobn ifp ifn rfcm long_select short_select vdd vss ib_lo ib_mix
X0 ifp lobp xmixer_quadp vss npn13G2 Nx=2 le=0.9u we=0.07u
X1 ifn lobn xmixer_quadp vss npn13G2 Nx=2 le=0.9u we=0.07u
X2 xmixer_quadp rfp xmixer_emitterp vss npn13G2 Nx=4 le=0.9u we=0.07u
X3 xlo_collectorn lop xlo_tail vss npn13G2 Nx=2 le=0.9u we=0.07u
X4 xmixer_emitterp xmixer_tail vss rppd w=10u l=0.5u
C0 xmixer_quadp vss 1.2f
C1 xlo_tail vss 0.8f
.ends mixer_lo

* A flat core in the naming of an extraction, with both RF pairs on the quad emitters
.subckt mixer_lo lop lon rfp rfn lobp lobn ifp ifn rfcm long_select short_select vdd vss ib_lo ib_mix
X0 ifn lobp xmixer_quadn vss npn13G2 Nx=2 le=0.9u we=0.07u
X1 ifp lobn xmixer_quadn vss npn13G2 Nx=2 le=0.9u we=0.07u
X2 ifp lobp xmixer_quadp vss npn13G2 Nx=2 le=0.9u we=0.07u
X3 ifn lobn xmixer_quadp vss npn13G2 Nx=2 le=0.9u we=0.07u
X4 xmixer_quadp rfp xmixer_emitterp vss npn13G2 Nx=4 le=0.9u we=0.07u
X5 xmixer_quadn rfn xmixer_emittern vss npn13G2 Nx=4 le=0.9u we=0.07u
X6 xmixer_quadn xmixer_basesn xmixer_emittersn vss npn13G2 Nx=1 le=0.9u we=0.07u
X7 xmixer_quadp xmixer_basesp xmixer_emittersp vss npn13G2 Nx=1 le=0.9u we=0.07u
X8 xlo_collectorn lop xlo_tail vss npn13G2 Nx=2 le=0.9u we=0.07u
X9 xmixer_emittersp xmixer_tailshort vss rppd w=10u l=0.86u
C0 xmixer_quadp vss 1.2f
.ends mixer_lo

.subckt stage in out vdd vss
Xq1 out in tail vss npn13G2 Nx=4
Xr1 vdd out vss rppd w=1u l=2u
Xq2 tail bias vss vss npn13G2
+ Nx=2
.ends stage
.subckt pair a b vdd vss
Xleft a mid vdd vss stage
Xright mid b vdd vss stage
.ends pair

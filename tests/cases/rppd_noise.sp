rppd thermal noise at 27 C against 4kTR
Vs in 0 dc 0 ac 1
Rs in out 1e12 noisy=0
Xr out 0 0 rppd w=1u l=10u
Vt test 0 dc 0.1
Xr_test test 0 0 rppd w=1u l=10u
.options sparse
.control
set wr_vecnames
set wr_singlescale
op
let resistance = 0.1 / -i(vt)
wrdata rppd_value.txt resistance
noise v(out) vs lin 1 10meg 10meg
setplot noise1
wrdata rppd.txt onoise_spectrum
.endc
.end

Matched 6 dB T pad at 125 C, noiseless 50 ohm source
.temp 125
Vs source 0 dc 0 ac 1
Rs source in 50 noisy=0
R1 in mid 16.61
R2 mid 0 66.93
R3 mid out 16.61
Rload out 0 50 noisy=0
.options sparse
.control
set wr_vecnames
set wr_singlescale
noise v(out) vs lin 1 1g 1g
setplot noise1
wrdata pad.txt inoise_spectrum onoise_spectrum
.endc
.end

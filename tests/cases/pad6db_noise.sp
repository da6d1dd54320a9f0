Matched 6 dB T pad, noise at 290 K
.temp 16.85
Rs1 p1 mid 16.6139
Rs2 mid p2 16.6139
Rsh mid 0 66.9310
V1 s1 0 dc 0 ac 1
Rp1 s1 p1 50 noisy=0
Rp2 p2 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(p2) V1 lin 3 1e9 3e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end

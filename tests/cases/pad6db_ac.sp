Matched 6 dB T pad, both ports driven in turn
* Series arms and shunt arm of a 50 ohm T pad with K = 10^(6/20)
Rs1 p1 mid 16.6139
Rs2 mid p2 16.6139
Rsh mid 0 66.9310

* Ports, each a 50 ohm source
V1 s1 0 dc 0 ac 1
Rp1 s1 p1 50
V2 s2 0 dc 0 ac 0
Rp2 s2 p2 50

.control
set wr_singlescale
set wr_vecnames
ac lin 5 1e9 3e9
let i1 = (v(s1) - v(p1)) / 50
let i2 = (v(s2) - v(p2)) / 50
wrdata port1.txt v(p1) v(p2) i1 i2
alter V1 ac = 0
alter V2 ac = 1
ac lin 5 1e9 3e9
let i1 = (v(s1) - v(p1)) / 50
let i2 = (v(s2) - v(p2)) / 50
wrdata port2.txt v(p1) v(p2) i1 i2
.endc
.end

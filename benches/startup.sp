nemtrim start-up from a supply ramp and from en
.include ../circuit/nemtrim.sp

* supply ramps in 1 us; en follows it, drops at 3 us and rises at 4 us
vsup vdd 0 pwl(0 0 1u {vdd})
vbench bench 0 pwl(0 0 1u {vdd})
venable enable 0 pwl(0 0 1u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd})
xbufen enable 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* code 10000, high range
xbuf4 bench 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbufrng bench 0 0 vdd vdd rng sky130_fd_sc_hd__buf_2
xbuf0 0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf1 0 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf2 0 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf3 0 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2

iref bench iref dc 20u
rref bench iref 10meg
rsource rfin 0 50
rload rfout 0 50
rterm refin 0 50

xamp vdd 0 rfin rfout iref en rng c0 c1 c2 c3 c4 idet nemtrim_amp
xdet vdd 0 idet rfout refin vdo vdr icmp detector_pair
xcmp vdd 0 0 vdo vdr cmp icmp strongarm

.control
save i(vsup) v(xamp.xcore.vb1) v(xamp.xcore.vg2) v(vdo)
tran 1n 6u
let supply = -i(vsup)
let vb1 = v(xamp.xcore.vb1)
let vg2 = v(xamp.xcore.vg2)

* operating points after the ramp, with en low, and after en rises again
meas tran on_ramp avg supply from=2.9u to=3u
meas tran off avg supply from=3.9u to=4u
meas tran on_en avg supply from=5.9u to=6u
meas tran vb1_ramp avg vb1 from=2.9u to=3u
meas tran vb1_en avg vb1 from=5.9u to=6u
meas tran vg2_en avg vg2 from=5.9u to=6u
meas tran vdo_en avg v(vdo) from=5.9u to=6u

* settling after en rises: last time each quantity leaves its band
let supply_error = abs(supply / on_en - 1) - 0.01
let vb1_error = abs(vb1 - vb1_en) - 1m
let vg2_error = abs(vg2 - vg2_en) - 1m
let vdo_error = abs(v(vdo) - vdo_en) - 1m
meas tran supply_settled when supply_error=0 fall=last from=4u to=6u
meas tran vb1_settled when vb1_error=0 fall=last from=4u to=6u
meas tran vg2_settled when vg2_error=0 fall=last from=4u to=6u
meas tran vdo_settled when vdo_error=0 fall=last from=4u to=6u

let last = max(max(supply_settled, vb1_settled), max(vg2_settled, vdo_settled))
let t_ready_ns = (last - 4.001u) * 1e9
let on_ma = on_en * 1e3
let off_ua = off * 1e6
let ramp_error_pct = abs(on_ramp / on_en - 1) * 100
let started = (on_ramp gt 4e-3) * (ramp_error_pct lt 1) * (off lt 10e-6) * (vb1_ramp gt 0.3)
echo "supply_ma = $&on_ma"
echo "supply_off_ua = $&off_ua"
echo "ramp_error_pct = $&ramp_error_pct"
echo "t_ready_ns = $&t_ready_ns"
echo "started = $&started"
.endc
.end

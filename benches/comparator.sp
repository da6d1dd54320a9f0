comparator offset and decision time on the detector outputs
.include ../circuit/nemtrim.sp
.include ../circuit/bias.sp

* supply and detector bias from the core's bias master
vdd vdd 0 {vdd}
iiref vdd iref 20u
rref vdd iref 10meg
xmaster vdd 0 iref vdd pbias pref idet bias_master

* strobe: the controller's 25 ns high phase of the 20 MHz clock, every 100 ns
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 24n 100n)
rclk clk_src clk_in 50
xclk clk_in 0 0 vdd vdd strobe sky130_fd_sc_hd__clkbuf_2

* tones, 56 mV peak from 25 ohm on each input
* The comparator sits on the detector pair's outputs, so its kickback meets the followers, sinks
* and hold caps with their mismatch. Its offset is the output difference at which it flips, found
* by searching the tone ratio. probe holds the output tone at -0.5 dB from the start and at
* +0.5 dB from 203 ns for the slope, each for 150 ns before its window, and at 0 dB from 403 ns.
vprobe probe 0 pwl(0 -0.5 202n -0.5 203n 0.5 402n 0.5 403n 0)
bta ta 0 v = 0.112 * pow(10, (v(xs) + v(probe)) / 20) * sin(2 * pi * 2.44e9 * time)
rsa ta ina 50
rta ina 0 50
btb tb 0 v = 0.112 * sin(2 * pi * 2.44e9 * time)
rsb tb inb 50
rtb inb 0 50

xdet vdd 0 idet ina inb vdo vdr icmp detector_pair
xcmp vdd 0 strobe vdo vdr cmp icmp strongarm

* successive approximation on the tone ratio, as in the decision bench
* search is set to 0 for the second run, which holds the ratio at the offset and 0.5 mV either side.
vsearch search 0 1
vwin win 0 pulse(0 1 512n 1n 1n 9n 100n)
bsize size 0 v = (time > 500n) * (time < 1300n) * 2 * pow(0.5, floor((time - 500n) / 100n))
bsar 0 xs i = v(search) * v(win) * v(size) * (v(cmp) > 0.5 * {vdd} ? -1 : 1) * 1n / 10n
cxs xs 0 1n
rxs xs 0 1t

.control
save v(vdo) v(vdr) v(xs) v(cmp) v(strobe) v(xcmp.dx) v(xcmp.dy) v(vdd)

* find the offset
tran 40p 1.3u

* average over the 50 ns (122 RF periods) before a strobe, after the last strobe's kick
let diff = v(vdo) - v(vdr)
meas tran lower avg diff from=150n to=200n
meas tran upper avg diff from=350n to=400n
meas tran at_threshold avg diff from=1250n to=1300n
meas tran common_mode avg v(vdr) from=1250n to=1300n
meas tran threshold_db find v(xs) at=1290n
if (common_mode eq 0) or (upper eq lower)
  echo "comparator: measurement failed"
  quit 1
end
if abs(threshold_db) gt 3.9
  echo "comparator: offset outside the search range"
  quit 1
end
let offset = at_threshold*1000
echo "offset_mv = $&offset"
echo "cm_v = $&common_mode"

* decide 0.5 mV either side of the offset: above it until 651 ns, below it after
let step_db = 0.5m/(upper - lower)
let p_hi = threshold_db + step_db
let p_lo = threshold_db - step_db
alter vsearch dc = 0
alter @vprobe[pwl] = [ 0 $&p_hi 651n $&p_hi 652n $&p_lo ]
tran 40p 850n

* a new plot: the threshold is taken again from this run's supply
let half = 0.5*v(vdd)[0]
* the strobe at 600 ns decides +0.5 mV, the one at 800 ns -0.5 mV
meas tran rise_strobe when v(strobe)=$&half rise=1 td=590n
meas tran rise_decision when v(xcmp.dy)=$&half rise=1 td=590n
meas tran fall_strobe when v(strobe)=$&half rise=1 td=790n
meas tran fall_decision when v(xcmp.dx)=$&half rise=1 td=790n
meas tran out_high find v(cmp) at=690n
meas tran out_low find v(cmp) at=849n
if (rise_decision eq 0) or (fall_decision eq 0) or (out_high lt half) or (out_low gt half)
  echo "comparator: wrong decision at 0.5 mV"
  quit 1
end
let decision_up = (rise_decision - rise_strobe)*1e9
let decision_down = (fall_decision - fall_strobe)*1e9
let decision = max(decision_up, decision_down)
echo "decision_ns = $&decision"
.endc
.end

decision path threshold and slope
.include ../circuit/nemtrim.sp
.include ../circuit/bias.sp
.include ratio_search.sp

* supply and detector bias from the core's bias master
* The run starts from the operating point, so the bias is settled. The slice drivers are left out,
* which more than halves the run. They draw no current from the master.
vdd vdd 0 {vdd}
iiref vdd iref 20u
rref vdd iref 10meg
xmaster vdd 0 iref vdd pbias pref idet bias_master

* strobe: the controller's 25 ns high phase of the 20 MHz clock, every 100 ns
* The controller strobes every 200 ns. Every 100 ns halves the search and, with each step taken
* as soon as it is decided, gave the same thresholds within 0.03 dB at tt and ss_hot_rhigh.
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 24n 100n)
rclk clk_src clk_in 50
xclk clk_in 0 0 vdd vdd strobe sky130_fd_sc_hd__clkbuf_2

* tones, 56 mV peak from 25 ohm on each input
* The output tone is scaled by xs + probe in dB. probe holds it at -0.5 dB from the start, at
* +0.5 dB from 203 ns for the slope and at 0 dB from 353 ns, each held for 150 ns, and xs is the
* search that follows. Probes held 100 ns read the slope 5% low at tt.
vprobe probe 0 pwl(0 -0.5 202n -0.5 203n 0.5 352n 0.5 353n 0)
bta ta 0 v = 0.112 * pow(10, (v(xs) + v(probe)) / 20) * sin(2 * pi * 2.44e9 * time)
rsa ta ina 50
rta ina 0 50
btb tb 0 v = 0.112 * sin(2 * pi * 2.44e9 * time)
rsb tb inb 50
rtb inb 0 50

* detector pair and comparator as in the circuit
xdet vdd 0 idet ina inb vdo vdr icmp detector_pair
xcmp vdd 0 strobe vdo vdr cmp icmp strongarm

* search on the tone ratio
xsearch cmp xs vdd ratio_search

.control
save v(vdo) v(vdr) v(xs) v(cmp)

* 50 ps steps, eight a period: against 40 ps the thresholds moved at most one search step
* (0.03 dB) over 8 seeds at tt, ss_hot and ss_cold and the slope by 0.1%, for a fifth less time
tran 50p 1.5u

* average over 122 whole RF periods (50 ns) before a strobe
let diff = v(vdo) - v(vdr)
meas tran equal avg diff from=450.082n to=500n
meas tran lower avg diff from=150.082n to=200n
meas tran upper avg diff from=300.082n to=350n
meas tran at_threshold avg diff from=1450.082n to=1500n
meas tran common_mode avg v(vdr) from=450.082n to=500n
meas tran threshold_db find v(xs) at=1490n
if (common_mode eq 0) or (equal eq 0) or (upper eq lower)
  echo "decision: measurement failed"
  quit 1
end
if abs(threshold_db) gt 15.9
  echo "decision: threshold outside the search range"
  quit 1
end

let decision_offset_db = threshold_db
let decision_slope_mv_db = (upper - lower)*1000
let detector_offset_mv = equal*1000
let threshold_mv = at_threshold*1000
echo "decision_offset_db = $&decision_offset_db"
echo "decision_slope_mv_db = $&decision_slope_mv_db"
echo "detector_offset_mv = $&detector_offset_mv"
echo "threshold_mv = $&threshold_mv"
echo "cm_v = $&common_mode"
.endc
.end

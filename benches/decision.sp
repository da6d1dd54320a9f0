decision path threshold and slope
.include ../circuit/nemtrim.sp
.include ../circuit/bias.sp
.include ratio_search.sp
.include decision_port.sp

* supply and detector bias from the core's bias master
* The run starts from the operating point, so the bias is settled. The slice drivers are left out,
* which more than halves the run. They draw no current from the master. The master's schematic
* stands in for the extracted one: idet 10% high, or the extracted capacitance on idet, pbias and
* pref, left the nominal thresholds at tt and ss_hot unchanged.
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

* output tone on rfout as the amplifier drives it
* output_port (decision_port.sp, generated from the extracted core) is the amplifier's Thevenin
* equivalent at 2.44 GHz at its trimmed code at tt, in parallel with the mixer's 50 ohm, with the
* amplifier's phase against the refin tone. Its level puts the same tone on rfout and refin at
* 0 dB. Turning the tone through 180 degrees moved the thresholds by at most 0.06 dB and the slope
* by 0.2% over seeds 1 to 4 at tt and ss_hot, and a 40 - 10j ohm source in place of 25 ohm moved
* them by at most 0.09 dB, so every corner takes the port of tt (the others lie within 2 ohm and
* 19 degrees of it) and the harmonics are left out.
* The tone is scaled by xs + probe in dB. probe holds it at -0.5 dB from the start, at +0.5 dB
* from 203 ns for the slope and at 0 dB from 403 ns, each for 150 ns before its window, and xs is
* the search that follows. Probes held 100 ns read the slope 5% low at tt.
vprobe probe 0 pwl(0 -0.5 202n -0.5 203n 0.5 402n 0.5 403n 0)
bratio ratio 0 v = v(xs) + v(probe)
xport ratio ina output_port

* reference tone on refin, 0.112 V from 50 ohm and terminated in 50 ohm on the board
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
* (0.03 dB) over 8 seeds at tt, ss_hot and ss_cold and the slope by 0.1%, for a fifth less time.
* At tt the run takes 32,360 time points, about 12 s on one thread.
tran 50p 1.6u

* average over the 50 ns (122 RF periods) before a strobe, after the last strobe's kick
let diff = v(vdo) - v(vdr)
meas tran lower avg diff from=150n to=200n
meas tran upper avg diff from=350n to=400n
meas tran equal avg diff from=550n to=600n
meas tran at_threshold avg diff from=1550n to=1600n
meas tran common_mode avg v(vdr) from=550n to=600n
meas tran threshold_db find v(xs) at=1590n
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

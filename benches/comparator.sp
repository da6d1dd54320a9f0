comparator offset and decision time
.include ../circuit/nemtrim.sp

* supply, and the strobe as the controller gives it: one 25 ns high phase of the
* 20 MHz clock every fourth cycle (E2, E6, E10, ...), through a clock buffer
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 24n 200n)
rclk clk_src clk_in 50
xclk clk_in 0 0 vdd vdd strobe sky130_fd_sc_hd__clkbuf_2

* gate drive of the two followers. The differential part is first a ramp from -4 mV to
* +4 mV over 82 strobes (0.1 mV a strobe); the second run alters it to +0.5 mV and then
* -0.5 mV about the offset that the first one found.
vcm cm 0 0.92
vrp p_src cm pulse(-2m 2m 0 16.4u 1n 1 2)
vrn n_src cm pulse(2m -2m 0 16.4u 1n 1 2)

* detector output network as drawn in detector_pair: gate feed and coupling cap, follower,
* sink and hold cap, so that the kickback meets the same devices and their mismatch
ibias vdd nb 32u
xmb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=64 l=8 nf=16 ad=9.28 as=10.44 pd=36.64 ps=41.22
xrgp p_src gp 0 sky130_fd_pr__res_high_po w=0.35 l=4.4
xrgn n_src gn 0 sky130_fd_pr__res_high_po w=0.35 l=4.4
xccp gp 0 sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7
xccn gn 0 sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7
xmfp vdd gp inp 0 sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=8 ad=18.56 as=23.2 pd=66.32 ps=82.9
xmfn vdd gn inn 0 sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=8 ad=18.56 as=23.2 pd=66.32 ps=82.9
xmsp inp nb 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
xmsn inn nb 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
xchp inp 0 sky130_fd_pr__cap_mim_m3_1 w=34.7 l=34.7
xchn inn 0 sky130_fd_pr__cap_mim_m3_1 w=34.7 l=34.7
xmcb icmp nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

xcmp vdd 0 strobe inp inn out icmp strongarm

.control
save v(out) v(strobe) v(xcmp.dx) v(xcmp.dy) v(vdd) v(inp) v(inn)

* find the flip of the ramp
tran 1n 16.4u 0 0.1n
let half = 0.5*v(vdd)[0]
let diff = v(inp) - v(inn)
* the first strobe, at 20 ns, meets the latch still settling from the operating point,
* so the ramp is read from the second strobe on
meas tran start_level find v(out) at=300n
meas tran flip_time when v(out)=$&half rise=1 td=300n
if (flip_time eq 0) or (start_level gt half)
  echo "comparator: no clean flip in the ramp"
  quit 1
end

* the strobe that flipped the output, and the comparator's own input there
let strobe_count = floor((flip_time - 20.5n)/200n)
let strobe_time = 20.5n + strobe_count*200n
meas tran flip_input find diff at=$&strobe_time
let offset = flip_input*1000
echo "offset_mv = $&offset"

* decide 0.5 mV either side of the offset: +0.5 mV until 1 us, then -0.5 mV. The
* followers pass about 0.8 of the gate drive, so the gate steps are rescaled by the
* follower gain read from the ramp.
meas tran diff_start find diff at=300n
meas tran diff_end find diff at=16.3u
let gain = (diff_end - diff_start)/(8m*(16.3u - 300n)/16.4u)
let gate_offset = (-4m + 8m*strobe_time/16.4u)
let gate_step = 0.5m/gain
let p_hi = (gate_offset + gate_step)*0.5
let p_lo = (gate_offset - gate_step)*0.5
let n_hi = -p_hi
let n_lo = -p_lo
alter @vrp[pulse] = [ $&p_hi $&p_lo 1u 1n 1n 1 2 ]
alter @vrn[pulse] = [ $&n_hi $&n_lo 1u 1n 1n 1 2 ]
tran 0.1n 2u
* a new plot: the threshold is taken again from this run's supply
let half = 0.5*v(vdd)[0]
* the first strobe after 0.6 us decides +0.5 mV, the first after 1.4 us -0.5 mV
meas tran rise_strobe when v(strobe)=$&half rise=1 td=0.6u
meas tran rise_decision when v(xcmp.dy)=$&half rise=1 td=0.6u
meas tran fall_strobe when v(strobe)=$&half rise=1 td=1.4u
meas tran fall_decision when v(xcmp.dx)=$&half rise=1 td=1.4u
meas tran out_high find v(out) at=0.9u
meas tran out_low find v(out) at=1.9u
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

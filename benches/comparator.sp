comparator offset and decision time
.include ../circuit/nemtrim.sp
.param vcm=0.33

* supply and 20 MHz clock through a buffer
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
rclk clk_src clk_in 50
xclk clk_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* differential input: a ramp from -4 mV to +4 mV over 4.1 us, then +0.5 mV stepping to
* -0.5 mV at 4.5 us; vsp and vsn shift the second run by the measured offset
vp p_ramp 0 pwl(0 {vcm-2m} 4.1u {vcm+2m} 4.2u {vcm+0.25m} 4.5u {vcm+0.25m} 4.501u {vcm-0.25m})
vn n_ramp 0 pwl(0 {vcm+2m} 4.1u {vcm-2m} 4.2u {vcm-0.25m} 4.5u {vcm-0.25m} 4.501u {vcm+0.25m})
vsp p_src p_ramp dc 0
vsn n_src n_ramp dc 0

* detector output impedance: follower and hold cap, then the ripple filter
r1p p_src hold_p 13k
c1p hold_p 0 0.8p
r2p hold_p inp 10k
c2p inp 0 0.1p
r1n n_src hold_n 13k
c1n hold_n 0 0.8p
r2n hold_n inn 10k
c2n inn 0 0.1p

xcmp vdd 0 strobe inp inn out strongarm

.control
save v(out) v(strobe) v(xcmp.dx) v(xcmp.dy) v(vdd)

* find the flip of the ramp
tran 0.1n 4.1u
let half = 0.5*v(vdd)[0]
meas tran flip_time when v(out)=$&half rise=1
meas tran start_level find v(out) at=100n
if (flip_time eq 0) or (start_level gt half)
  echo "comparator: no clean flip in the ramp"
  quit 1
end
let strobe_count = floor((flip_time - 20.5n)/50n)
let strobe_time = 20.5n + strobe_count*50n
let offset = -4 + 8*strobe_time/4.1u
echo "offset_mv = $&offset"

* decide 0.5 mV either side of the offset
let shift_p = offset*0.5m
let shift_n = -offset*0.5m
alter @vsp[dc] = $&shift_p
alter @vsn[dc] = $&shift_n
tran 0.1n 4.9u 4.2u
meas tran rise_strobe when v(strobe)=$&half rise=5
meas tran rise_decision when v(xcmp.dy)=$&half rise=5
meas tran fall_strobe when v(strobe)=$&half rise=13
meas tran fall_decision when v(xcmp.dx)=$&half rise=13
meas tran out_high find v(out) at=4.45u
meas tran out_low find v(out) at=4.85u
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

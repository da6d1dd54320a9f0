detector pair settling, offset, slope, ripple and time constant
.include ../circuit/nemtrim.sp
.include ../circuit/bias.sp

* supply and detector bias from the core's bias master
* The run starts from the operating point with the tones on, as they are once the circuit is
* ready. The slice drivers draw no current from the master and are left out, which more than
* halves the run. The settling from en is the trim bench's.
vdd vdd 0 {vdd}
iiref vdd iref 20u
rref vdd iref 10meg
xmaster vdd 0 iref vdd pbias pref idet bias_master

* tones, 56 mV peak from 25 ohm on each input
* The ina tone steps up 1 dB at 1.14 us and back at 1.34 us.
bta ta 0 v = 0.112 * (1 + 0.122 * (time > 1140n) * (time < 1340n)) * sin(2 * pi * 2.44e9 * time)
rsa ta ina 50
rta ina 0 50
btb tb 0 v = 0.112 * sin(2 * pi * 2.44e9 * time)
rsb tb inb 50
rtb inb 0 50

* the five strobes of a trim, bit 4 at 300 ns and bit 0 at 1.1 us
* The step test that follows runs without strobes, so that no kickback falls in its windows.
vclk clk_src 0 pulse(0 {vdd} 300n 1n 1n 24n 200n 5)
rclk clk_src clk_in 50
xclk clk_in 0 0 vdd vdd strobe sky130_fd_sc_hd__clkbuf_2

* detector pair loaded by the comparator
xdet vdd 0 idet ina inb outa outb icmp detector_pair
xcmp vdd 0 strobe outa outb cmp icmp strongarm

.control
save v(outa) v(outb)
tran 25p 1.54u

* average over 122 whole RF periods (50 ns) before the bit-4 and bit-0 strobes
meas tran a_bit4 avg v(outa) from=250.082n to=300n
meas tran b_bit4 avg v(outb) from=250.082n to=300n
meas tran a_bit0 avg v(outa) from=1050.082n to=1100n
meas tran b_bit0 avg v(outb) from=1050.082n to=1100n
meas tran ripple_pp pp v(outa) from=1050.082n to=1100n

* step response, five-period averages 10 and 30 ns after each step
meas tran a_up avg v(outa) from=1290.082n to=1340n
meas tran up_10 avg v(outa) from=1150n to=1152.049n
meas tran up_30 avg v(outa) from=1170n to=1172.049n
meas tran a_down avg v(outa) from=1490.082n to=1540n
meas tran down_10 avg v(outa) from=1350n to=1352.049n
meas tran down_30 avg v(outa) from=1370n to=1372.049n
if (a_bit0 eq 0) or (b_bit0 eq 0) or (a_up eq a_bit0) or (a_down eq 0)
  echo "detector: measurement failed"
  quit 1
end

let offset = (a_bit0 - b_bit0)*1000
let slope = (a_up - a_bit0)*1000
let common_mode = (a_bit0 + b_bit0)/2
let ripple = ripple_pp*1000
let drift = max(abs(a_bit0 - a_bit4), abs(b_bit0 - b_bit4))*1000
let tau_up = 20/ln((a_up - up_10)/(a_up - up_30))
let tau_down = 20/ln((down_10 - a_down)/(down_30 - a_down))
let tau = max(tau_up, tau_down)

echo "offset_mv = $&offset"
echo "slope_mv_db = $&slope"
echo "ripple_mv = $&ripple"
echo "tau_ns = $&tau"
echo "tau_up_ns = $&tau_up"
echo "cm_v = $&common_mode"
echo "drift_mv = $&drift"
.endc
.end

detector pair settling, offset, slope, ripple and time constant
.include ../circuit/nemtrim.sp
.include ../circuit/bias.sp

* supply, and the detector bias from the core's bias block (its schematic: the drawn core adds
* only capacitance). en rises at 60 ns as in the trim bench. The amplifier's RF path is left
* out, which makes the run several times shorter; the trim bench carries the whole circuit.
vdd vdd 0 {vdd}
iiref vdd iref 20u
ven en_src 0 pwl(0 0 60n 0 61n {vdd})
ren en_src en 1k
xbias vdd 0 iref en vdd 0 0 0 0 vdd vg2 og0 og1 og2 og3 og4 og5 dg0 dg1 dg2 dg3 dg4 dg5 idet bias

* tones from the start, 56 mV peak from 25 ohm on each input
* The ina tone steps up 1 dB at 2.0 us and back at 2.2 us.
bta ta 0 v = 0.112 * (1 + 0.122 * (time > 2000n) * (time < 2200n)) * sin(2 * pi * 2.44e9 * time)
rsa ta ina 50
rta ina 0 50
btb tb 0 v = 0.112 * sin(2 * pi * 2.44e9 * time)
rsb tb inb 50
rtb inb 0 50

* the five strobes of a trim that starts 1 us after en (bit 4 at 1.16 us, bit 0 at 1.96 us)
* The step test that follows runs without strobes, so that no kickback falls in its windows.
vclk clk_src 0 pwl(0 0 1160n 0 1161n {vdd} 1185n {vdd} 1186n 0 1360n 0 1361n {vdd} 1385n {vdd} 1386n 0 1560n 0 1561n {vdd} 1585n {vdd} 1586n 0 1760n 0 1761n {vdd} 1785n {vdd} 1786n 0 1960n 0 1961n {vdd} 1985n {vdd} 1986n 0)
rclk clk_src clk_in 50
xclk clk_in 0 0 vdd vdd strobe sky130_fd_sc_hd__clkbuf_2

* detector pair loaded by the comparator
xdet vdd 0 idet ina inb outa outb icmp detector_pair
xcmp vdd 0 strobe outa outb cmp icmp strongarm

.control
save v(outa) v(outb)
tran 25p 2.4u

* average over 122 whole RF periods (50 ns) before the trim start, the bit-4 and bit-0 strobes
meas tran a_start avg v(outa) from=1010.082n to=1060n
meas tran b_start avg v(outb) from=1010.082n to=1060n
meas tran a_bit4 avg v(outa) from=1110.082n to=1160n
meas tran b_bit4 avg v(outb) from=1110.082n to=1160n
meas tran a_bit0 avg v(outa) from=1910.082n to=1960n
meas tran b_bit0 avg v(outb) from=1910.082n to=1960n
meas tran ripple_pp pp v(outa) from=1910.082n to=1960n

* step response, five-period averages 10 and 30 ns after each step
meas tran a_up avg v(outa) from=2150.082n to=2200n
meas tran up_10 avg v(outa) from=2010n to=2012.049n
meas tran up_30 avg v(outa) from=2030n to=2032.049n
meas tran a_down avg v(outa) from=2350.082n to=2400n
meas tran down_10 avg v(outa) from=2210n to=2212.049n
meas tran down_30 avg v(outa) from=2230n to=2232.049n
if (a_bit0 eq 0) or (b_bit0 eq 0) or (a_up eq a_bit0) or (a_down eq 0)
  echo "detector: measurement failed"
  quit 1
end

let offset = (a_bit0 - b_bit0)*1000
let slope = (a_up - a_bit0)*1000
let common_mode = (a_bit0 + b_bit0)/2
let ripple = ripple_pp*1000
let drift = max(abs(a_bit0 - a_bit4), abs(b_bit0 - b_bit4))*1000
let start_error = max(abs(a_bit0 - a_start), abs(b_bit0 - b_start))*1000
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
echo "start_error_mv = $&start_error"
.endc
.end

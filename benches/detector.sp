detector pair offset, slope, ripple and settling
.include ../circuit/nemtrim.sp

* supply and bias
vdd vdd 0 {vdd}
iiref vdd iref 20u
ven en_src 0 {vdd}
ren en_src en 1k
vrng rng_src 0 {vdd}
rrng rng_src rng 1k
vcode code_src 0 0
rc0 code_src c0 1k
rc1 code_src c1 1k
rc2 code_src c2 1k
rc3 code_src c3 1k
rc4 vdd c4 1k
rrfin rfin 0 50
rrfout rfout 0 50
xamp vdd 0 rfin rfout iref en rng c0 c1 c2 c3 c4 idet nemtrim_amp

* tones, 56 mV peak from 25 ohm on each input; ina steps up 1 dB at 400 ns
vta ta 0 sin(0 112m 2.44g)
vtastep tastep ta sin(0 13.67m 2.44g 400n)
rsa tastep ina 50
rta ina 0 50
vtb tb 0 sin(0 112m 2.44g)
rsb tb inb 50
rtb inb 0 50

* detector pair loaded by the comparator, strobe held low
xdet vdd 0 idet ina inb outa outb detector_pair
xclk 0 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xcmp vdd 0 strobe outa outb cmp strongarm

.control
save v(outa) v(outb)
tran 20p 700n

* average over 122 whole RF periods (50 ns)
meas tran outa_equal avg v(outa) from=350n to=399.9180n
meas tran outb_equal avg v(outb) from=350n to=399.9180n
meas tran outa_step avg v(outa) from=650n to=699.9180n
meas tran ripple_pp pp v(outa) from=350n to=399.9180n
if (outa_equal eq 0) or (outb_equal eq 0) or (outa_step eq 0)
  echo "detector: measurement failed"
  quit 1
end

let offset = (outa_equal - outb_equal)*1000
let slope = (outa_step - outa_equal)*1000
let common_mode = (outa_equal + outb_equal)/2
let ripple = ripple_pp*1000
let level63 = outa_equal + 0.632*(outa_step - outa_equal)
meas tran cross63 when v(outa)=$&level63 rise=1 from=400n
let tau = (cross63 - 400n)*1e9

echo "offset_mv = $&offset"
echo "slope_mv_db = $&slope"
echo "ripple_mv = $&ripple"
echo "tau_ns = $&tau"
echo "cm_v = $&common_mode"
.endc
.end

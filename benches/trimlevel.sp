nemtrim high-range gain at the trim level against small signal
.include ../circuit/nemtrim.sp
.include fixtures.sp

vsup vdd 0 {vdd}
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vrng bitrng 0 {vdd}

* -30 dBm available from 50 ohm is 20 mV peak open circuit
vp1 s1 0 dc 0 ac 1 sin(0 20m 2.44g)
rp1 s1 rfin 50
rp2 rfout 0 50

xdut vdd 0 rfin rfout bit0 bit1 bit2 bit3 bit4 bitrng amp_fixture

.control
set wr_singlescale
set wr_vecnames
* stage-1 input and cascode, and the slice input, output and dump cascodes of the base group,
* found by their nets in the simulated netlist
save v(s1) v(rfout) v(vdd)
* headroom devices
set least = 10
op
let high = v(vdd)
set high = $&high

foreach codebit 0 1
  let level = $codebit * $high
  alter vbit0 dc = $&level
  alter vbit1 dc = $&level
  alter vbit2 dc = $&level
  alter vbit3 dc = $&level
  alter vbit4 dc = $&level
  ac lin 1 2.44g 2.44g
  wrdata small_c{$codebit}.txt v(s1) v(rfout)
  tran 10p 40n 0 10p
  wrdata large_c{$codebit}.txt v(s1) v(rfout)

  * least vds above vdsat on the signal peak
  foreach device $devices
    let margin = abs(@{$device}[vds]) - @{$device}[vdsat]
    meas tran margin_least min margin from=20n to=40n
    if margin_least lt $least
      set least = "$&margin_least"
    end
  end
end
let headroom_mv = $least * 1000
echo "headroom_mv = $&headroom_mv"
.endc
.end

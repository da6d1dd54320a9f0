nemtrim low-range input 1 dB compression from eight power steps
.include ../circuit/nemtrim.sp
.include fixtures.sp

vsup vdd 0 {vdd}
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vrng bitrng 0 0

* Eight 20 ns steps from -32 to -11 dBm available, 3 dB apart, as open-circuit peak volts
vamp amp 0 pwl(0 15.9m 20n 15.9m 20.1n 22.4m 40n 22.4m 40.1n 31.7m 60n 31.7m
+ 60.1n 44.8m 80n 44.8m 80.1n 63.2m 100n 63.2m 100.1n 89.3m 120n 89.3m 120.1n 126m
+ 140n 126m 140.1n 178m 160n 178m)
bgen s1 0 v = v(amp) * sin(2 * pi * 2.44e9 * time)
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
  tran 10p 160n 0 10p
  wrdata steps_c{$codebit}.txt v(s1) v(rfout)

  * least vds above vdsat on the signal peak
  foreach device $devices
    let margin = abs(@{$device}[vds]) - @{$device}[vdsat]
    meas tran margin_least min margin from=80n to=100n
    if margin_least lt $least
      set least = "$&margin_least"
    end
  end
end
let headroom_mv = $least * 1000
echo "headroom_mv = $&headroom_mv"
.endc
.end

nemtrim high-range noise figure at the end codes
.include ../circuit/nemtrim.sp
.include fixtures.sp

vsup vdd 0 {vdd}
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vrng bitrng 0 {vdd}

* The port resistors are noiseless; the source's 4kT0R is added in the extraction.
vp1 s1 0 dc 0 ac 1
rp1 s1 rfin 50 noisy=0
rp2 rfout 0 50 noisy=0

xdut vdd 0 rfin rfout bit0 bit1 bit2 bit3 bit4 bitrng amp_fixture

.control
set wr_singlescale
set wr_vecnames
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
  noise v(rfout) vp1 lin 3 2.43g 2.45g
  setplot previous
  wrdata noise_c{$codebit}.txt inoise_spectrum onoise_spectrum
end
.endc
.end

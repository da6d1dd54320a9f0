nemtrim high-range gain at every trim code
.include ../circuit/nemtrim.sp
.include fixtures.sp

vsup vdd 0 {vdd}
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vrng bitrng 0 {vdd}

vp1 s1 0 dc 0 ac 1
rp1 s1 rfin 50
rp2 rfout 0 50

xdut vdd 0 rfin rfout bit0 bit1 bit2 bit3 bit4 bitrng amp_fixture

.control
set wr_singlescale
set wr_vecnames
op
let high = v(vdd)
set high = $&high

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  * split the code into its bits
  let rest = $code
  let level = (rest - 2 * floor(rest / 2)) * $high
  alter vbit0 dc = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * $high
  alter vbit1 dc = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * $high
  alter vbit2 dc = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * $high
  alter vbit3 dc = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * $high
  alter vbit4 dc = $&level

  ac lin 1 2.44g 2.44g
  wrdata dac_code{$code}.txt v(s1) v(rfout)
end
.endc
.end

nemtrim S-parameters in both ranges at the end codes
.include ../circuit/nemtrim.sp
.include fixtures.sp

vsup vdd 0 {vdd}
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vrng bitrng 0 0

* ports, 50 ohm each
vp1 s1 0 dc 0 ac 1
rp1 s1 rfin 50
vp2 s2 0 dc 0 ac 0
rp2 s2 rfout 50

xdut vdd 0 rfin rfout bit0 bit1 bit2 bit3 bit4 bitrng amp_fixture

.control
set wr_singlescale
set wr_vecnames
op
let high = v(vdd)
set high = $&high

foreach rangebit 0 1
  foreach codebit 0 1
    * set range and code
    let level = $rangebit * $high
    alter vrng dc = $&level
    let level = $codebit * $high
    alter vbit0 dc = $&level
    alter vbit1 dc = $&level
    alter vbit2 dc = $&level
    alter vbit3 dc = $&level
    alter vbit4 dc = $&level

    * drive port 1, then port 2, over the band and the wide sweep
    foreach port 1 2
      if $port = 1
        alter vp1 ac = 1
        alter vp2 ac = 0
      else
        alter vp1 ac = 0
        alter vp2 ac = 1
      end
      ac lin 9 2.4g 2.48g
      let i1 = (v(s1) - v(rfin)) / 50
      let i2 = (v(s2) - v(rfout)) / 50
      wrdata band_r{$rangebit}_c{$codebit}_p{$port}.txt v(rfin) v(rfout) i1 i2
      ac dec 40 100meg 10g
      let i1 = (v(s1) - v(rfin)) / 50
      let i2 = (v(s2) - v(rfout)) / 50
      wrdata wide_r{$rangebit}_c{$codebit}_p{$port}.txt v(rfin) v(rfout) i1 i2
    end
  end
end
.endc
.end

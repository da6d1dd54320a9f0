nemtrim stage-1 bias current
.include ../circuit/nemtrim.sp
.include fixtures.sp

* high range at code 10000
vsup vdd 0 {vdd}
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 {vdd}
vrng bitrng 0 {vdd}
rp1 rfin 0 50
rp2 rfout 0 50

xdut vdd 0 rfin rfout bit0 bit1 bit2 bit3 bit4 bitrng amp_fixture

.control
op

* take the stage-1 current from the source coil
let stage1 = abs(l.xdut.xrf.xamp.xls.lcoil#branch)
let current_ma = stage1 * 1e3
let supply_ma = -i(vsup) * 1e3
let vb1 = v(xdut.xrf.xamp.xcore.vb1)
let vc1 = v(xdut.xrf.xamp.xcore.vc1)
echo "current_ma = $&current_ma"
echo "supply_ma = $&supply_ma"
echo "vb1_v = $&vb1"
echo "vc1_v = $&vc1"
.endc
.end

lna_core high-range noise figure at the end codes
.include ../circuit/nemtrim.sp

vsup vdd 0 {vdd}
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vrng bitrng 0 {vdd}

* code, range and enable through kit buffers
xbuf0 bit0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf1 bit1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf2 bit2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf3 bit3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf4 bit4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbufrng bitrng 0 0 vdd vdd rng sky130_fd_sc_hd__buf_2
xbufen vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* reference current with a finite source resistance
iref vdd iref dc 20u
rref vdd iref 10meg

* detector bias load, as the detector pair's mirror takes it
xrtop idet nb 0 sky130_fd_pr__res_high_po w=0.35 l=120
xmb1 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The port resistors are noiseless; the source's 4kT0R is added in the extraction.
vp1 s1 0 dc 0 ac 1
rp1 s1 rfin 50 noisy=0
rp2 rfout 0 50 noisy=0

xamp vdd 0 rfin rfout iref en rng c0 c1 c2 c3 c4 idet nemtrim_amp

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

* nemtrim stage 2 slices

.subckt stage2 vdd vss d1 vg2 og0 og1 og2 og3 og4 og5 dg0 dg1 dg2 dg3 dg4 dg5 d2 out

* input coupling and gate feed
* The bottom plate sits on d1, so its parasitic joins the stage-1 tank and is tuned out.
xcin g2 d1 sky130_fd_pr__cap_mim_m3_1 w=90 l=90        $ 16 pF against about 0.3 pF of gates
xrfeed vg2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=9.8 $ 10 kohm, 0.9 % load on the 90 ohm tank

* common sources: one 3.5 um finger a slice, 0.14 mA at gm/Id near 6
* The narrow finger runs near velocity saturation, which lowers gm2 to suit the higher stage-1
* gain and narrows the gain spread over temperature.
xcs0 x0 g2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcs1 x1 g2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xcs2 x2 g2 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xcs3 x3 g2 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xcs4 x4 g2 vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.25 nf=16 ad=8.12 as=9.135 pd=60.64 ps=68.22
xcs5 x5 g2 vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.25 nf=32 ad=16.24 as=17.255 pd=121.28 ps=128.86

* output cascodes, one 5 um finger a slice
* The gates switch to vdd, so the narrow finger's Vgs sets the slice drains 0.64 to 1.09 V over
* the corners and keeps the cascode node capacitance small.
xoc0 d2 og0 x0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoc1 d2 og1 x1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xoc2 d2 og2 x2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xoc3 d2 og3 x3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xoc4 d2 og4 x4 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xoc5 d2 og5 x5 vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86

* dump cascodes: three identical fingers a slice, so the low range passes a quarter
xdc0 vdd dg0 x0 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xdc1 vdd dg1 x1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xdc2 vdd dg2 x2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xdc3 vdd dg3 x3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xdc4 vdd dg4 x4 vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
xdc5 vdd dg5 x5 vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42

* output termination, four 200 ohm strips in parallel
xrterm0 d2 vdd vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrterm1 d2 vdd vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrterm2 d2 vdd vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrterm3 d2 vdd vss sky130_fd_pr__res_high_po w=5.73 l=2.24

* output coupling
* The bottom plate sits on d2, so its parasitic is tuned out by Ld2.
xcout out d2 sky130_fd_pr__cap_mim_m3_1 w=63 l=63       $ 7.9 pF, 8 ohm in series with the 50 ohm mixer

.ends stage2

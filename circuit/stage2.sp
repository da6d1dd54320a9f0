* nemtrim stage 2 slices

.subckt stage2 vdd vss d1 vg2 og0 og1 og2 og3 og4 og5 dg0 dg1 dg2 dg3 dg4 dg5 d2 out

* input coupling and gate feed
* The bottom plate sits on d1, so its parasitic joins the stage-1 tank and is tuned out.
xcin g2 d1 sky130_fd_pr__cap_mim_m3_1 w=90 l=90        $ 16 pF against 1.05 pF of gates, 0.5 dB of divider loss
xrfeed vg2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=9.8 $ 10 kohm, 0.75 % load on the 75 ohm tank

* common sources: one 8 um finger a slice, 0.126 mA at gm/Id near 10.5
xcs0 x0 g2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs1 x1 g2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcs2 x2 g2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xcs3 x3 g2 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xcs4 x4 g2 vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.25 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xcs5 x5 g2 vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.25 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.28

* output cascodes, one 5 um finger a slice
* The gates switch to vdd, so the narrow finger's Vgs sets the slice drains 0.64 to 1.09 V over
* the corners and keeps the cascode node capacitance small.
xoc0 d2 og0 x0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoc1 d2 og1 x1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xoc2 d2 og2 x2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xoc3 d2 og3 x3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xoc4 d2 og4 x4 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xoc5 d2 og5 x5 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28

* dump cascodes: three identical fingers a slice, so the low range passes a quarter
xdc0 vdd dg0 x0 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xdc1 vdd dg1 x1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xdc2 vdd dg2 x2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xdc3 vdd dg3 x3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xdc4 vdd dg4 x4 vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
xdc5 vdd dg5 x5 vss sky130_fd_pr__nfet_01v8 w=450 l=0.15 nf=90 ad=65.25 as=66.7 pd=476.1 ps=486.68

* output termination, four 200 ohm strips in parallel
xrterm0 d2 vdd vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrterm1 d2 vdd vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrterm2 d2 vdd vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrterm3 d2 vdd vss sky130_fd_pr__res_high_po w=5.73 l=2.24

* output coupling
* The bottom plate sits on d2, so its parasitic is tuned out by Ld2.
xcout out d2 sky130_fd_pr__cap_mim_m3_1 w=63 l=63       $ 7.9 pF, 8 ohm in series with the 50 ohm mixer

.ends stage2

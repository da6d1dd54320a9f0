* two-level core with the five headroom devices
.subckt stage1 vdd vss g1 s1 d1 vb1 vc1 tank_side=16.6
xinput mid gate s1 vss sky130_fd_pr__nfet_01v8 w=224 l=0.15 nf=112
+ ad=32.48 as=33.06 pd=256.5 ps=261.1
xcascode d1 vc1 mid vss sky130_fd_pr__nfet_01v8 w=224 l=0.15 nf=112
xbias vb1 gate vss sky130_fd_pr__res_high_po w=0.35 l=4.05
.ends stage1
.subckt stage2 vdd vss d1 vg2 og5 dg5 d2
xcs4 x4 g2 vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.25 nf=16
xcs5 x5 g2 vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.25 nf=30
xoc5 d2 og5 x5 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30
xdc5 vdd dg5 x5 vss sky130_fd_pr__nfet_01v8 w=450 l=0.15 nf=90 $ dump
.ends stage2
.subckt lna_core vdd vss g1 s1 d1 d2 og5 dg5
xstage1 vdd vss g1 s1 d1 vb1 vc1 stage1 tank_side=12
xstage2 vdd vss d1 vg2 og5 dg5 d2 stage2
.ends lna_core

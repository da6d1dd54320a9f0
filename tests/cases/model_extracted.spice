* lna_core, a few extracted capacitors
.subckt lna_core vdd vss iref en rng c0 c1 c2 c3 c4 g1 s1 d1 d2 out idet
X1 xstage1_mid vdd d1 vss sky130_fd_pr__nfet_01v8 w=224 l=0.15 nf=112 ad=37.62 as=36.96 pd=265.62 ps=260.96
Cw1 g1 xstage1_gate 213.9f
Cw2 d1 xstage2_g2 0.6924p
Cw3 d1 vss 1.382e-13
Cw4 d2 out 346.2f
Cw5 xbias_pref vss 11f
Cw6 xstage1_mid vss 20f
Cw7 vb1 xgmbias_pgate 20f
Cw8 og5 d2 11f
Cw9 g1 d2 0.1f
.ends lna_core

* nemtrim core
.include stage1.sp
.include gm_bias.sp
.include stage2.sp
.include bias.sp

.subckt lna_core vdd vss iref en rng c0 c1 c2 c3 c4 g1 s1 d1 d2 out idet

* stage 1 and its constant-gm bias
xgmbias vdd vss en vb1 vc1 gm_bias
xstage1 vdd vss g1 s1 d1 vb1 vc1 stage1

* stage 2 slices and their drivers
xstage2 vdd vss d1 vg2 og0 og1 og2 og3 og4 og5 dg0 dg1 dg2 dg3 dg4 dg5 d2 out stage2
xbias vdd vss iref en rng c0 c1 c2 c3 c4 vg2 og0 og1 og2 og3 og4 og5 dg0 dg1 dg2 dg3 dg4 dg5
+ idet bias

.ends lna_core

* strongarm comparator
.subckt strongarm vdd vss clk inp inn out bias

* clock inverter
xmci clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier bias, 1:6 mirrors of the two units that the detector pair sinks (about 22 uA)
* Wide, so that the bias node stays above the sink's saturation at ss_cold.
xmbias bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmtail ptail bias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xmtail2 stail bias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* preamplifier pair
* The tail current never switches, so the detectors see a constant gate load and no kickback.
* PMOS inputs because the detectors rest near 0.37 V; WL 960 um2 for about 0.3 mV of pair
* offset. The wells are tied to ptail to remove the body effect, which the tail needs for
* headroom at ss_cold. The lvt PMOS would fit better but matches twice as badly.
xmpa an inp ptail ptail sky130_fd_pr__pfet_01v8 w=320 l=3 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
xmpb ap inn ptail ptail sky130_fd_pr__pfet_01v8 w=320 l=3 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86

* first-stage loads, 25 kohm for a gain near 4.6
* Twice the current into half the load keeps the 0.3 V output level and halves the pole that
* the second stage's gates set. The pair then sits in moderate inversion, so the gain fell from
* about 6, and the latch's offset counts more at the input. Each load is two 2.8 um strips in
* series: a load mismatch counts at the input as dR/R times n·Ut.
xrla1 an lam vss sky130_fd_pr__res_high_po w=2.8 l=106.58
xrla2 lam vss vss sky130_fd_pr__res_high_po w=2.8 l=106.58
xrlb1 ap lbm vss sky130_fd_pr__res_high_po w=2.8 l=106.58
xrlb2 lbm vss vss sky130_fd_pr__res_high_po w=2.8 l=106.58

* second preamplifier stage, same 0.3 V output level as the first
* One stage of gain 6 left the 4 to 5 mV latch offset at about 0.8 mV on the input. Higher loads
* would lift the latch gates and starve the latch pair at ss_cold, so a second stage adds the gain.
* WL 144 um2 for about 0.7 mV of pair offset, which the first stage divides by about 4.6.
xmsa sp an stail stail sky130_fd_pr__pfet_01v8 w=96 l=1.5 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xmsb sn ap stail stail sky130_fd_pr__pfet_01v8 w=96 l=1.5 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xrsa1 sp sam vss sky130_fd_pr__res_high_po w=2.8 l=106.58
xrsa2 sam vss vss sky130_fd_pr__res_high_po w=2.8 l=106.58
xrsb1 sn sbm vss sky130_fd_pr__res_high_po w=2.8 l=106.58
xrsb2 sbm vss vss sky130_fd_pr__res_high_po w=2.8 l=106.58

* No capacitor on these nodes: the first stage isolates the hold caps from the latch's kick.
* With 0.4 pF here (a 50 kohm and 0.7 pF pole) the stage recovered too slowly from the low
* range's overdrive at the start of a trim, and the decision bench's mean threshold at ss_hot
* sat 0.3 mV further from zero.

* tail
xmt tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* latch input pair
* Small, because the preamplifier gain divides its offset and its gate charge is the kickback.
xm1 x sp tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm2 y sn tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* regenerative latch, lengthened to keep its offset small behind the input gain
xm3 dx dy x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 dy dx y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 dx dy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 dy dx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to vss while clk is low
xmrx x clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmry y clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrdx dx clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrdy dy clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch, dy sets and dx resets
* dy wins when inp is the higher input, because inn then draws the larger pair current.
xmsn1 q dx vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmsn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmsp1 sq dx vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xmsp2 q qb sq vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xmrn1 qb dy vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmrn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmrp1 sqb dy vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xmrp2 qb q sqb vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* output buffer
xmon out qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmop out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends strongarm

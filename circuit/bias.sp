* nemtrim stage-2 bias and slice drivers

.subckt bias vdd vss iref en rng c0 c1 c2 c3 c4 vg2 og0 og1 og2 og3 og4 og5 dg0 dg1 dg2 dg3 dg4 dg5 idet

* reference mirror, self-biased cascode
* The resistor drop sets the mirror devices' drain voltage near 0.2 V, enough for their 2 uA a finger.
xrref iref nref vss sky130_fd_pr__res_high_po w=0.35 l=9.8 $ 10 kohm
xnrefc nref iref nrefm vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.19 pd=25.8 ps=28.38
xnref nrefm nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.19 pd=25.8 ps=28.38

* 14 uA sink for the PMOS master, off when en is low
xnsink nsm nref vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xnsinkc nsc iref nsm vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xnsw pref en nsc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS master, self-biased cascode at 7 uA a finger
* The lvt devices keep the master's gate above 0.8 V at ss_cold, which the 14 uA sink needs.
xrpm pbias pref vss sky130_fd_pr__res_high_po w=0.35 l=20.2 $ 20 kohm
xpm pm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpmc pbias pref pm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpup pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slice replica, 140 uA into one unit common source
xpr pr pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
xprc vg2 pref pr vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
xreps vg2 vg2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcvg2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32      $ 2 pF
xvgoff vg2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector bias, 32 uA, so that the detector gate bias settles within 1 us of en
xpi pi pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=0.5 nf=2 ad=4.785 as=9.57 pd=17.08 ps=34.16
xpic idet pref pi vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=0.5 nf=2 ad=4.785 as=9.57 pd=17.08 ps=34.16

* enable and range inverters
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrngbp rngb rng vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrngbn rngb rng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* group selects, low when the line must rise to vdd
xsel0 vdd vss c0 en ogs0 bias_nand2
xsel1 vdd vss c1 en ogs1 bias_nand2
xsel2 vdd vss c2 en ogs2 bias_nand2
xsel3 vdd vss c3 en ogs3 bias_nand2
xsel4 vdd vss c4 en ogs4 bias_nand2
xdsel0 vdd vss c0 en rngb dgs0 bias_nand3
xdsel1 vdd vss c1 en rngb dgs1 bias_nand3
xdsel2 vdd vss c2 en rngb dgs2 bias_nand3
xdsel3 vdd vss c3 en rngb dgs3 bias_nand3
xdsel4 vdd vss c4 en rngb dgs4 bias_nand3
xdsel5 vdd vss en rngb dgs5 bias_nand2

* cascode line drivers
xog0 vdd vss ogs0 og0 bias_line fingers=1
xog1 vdd vss ogs1 og1 bias_line fingers=2
xog2 vdd vss ogs2 og2 bias_line fingers=4
xog3 vdd vss ogs3 og3 bias_line fingers=8
xog4 vdd vss ogs4 og4 bias_line fingers=16
xog5 vdd vss enb og5 bias_line fingers=32
xdg0 vdd vss dgs0 dg0 bias_line fingers=3
xdg1 vdd vss dgs1 dg1 bias_line fingers=6
xdg2 vdd vss dgs2 dg2 bias_line fingers=12
xdg3 vdd vss dgs3 dg3 bias_line fingers=24
xdg4 vdd vss dgs4 dg4 bias_line fingers=48
xdg5 vdd vss dgs5 dg5 bias_line fingers=96

.ends bias

* two-input NAND
.subckt bias_nand2 vdd vss a b y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_nand2

* three-input NAND
.subckt bias_nand3 vdd vss a b c y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends bias_nand3

* cascode line driver, one 4 um pull-up and one 1 um pull-down finger for each cascode finger
* The pull-up is the line's only RF ground, so it is sized to 0.1 of the gate reactance.
.subckt bias_line vdd vss sel line fingers=1
xup line sel vdd vdd sky130_fd_pr__pfet_01v8 w={4*fingers} l=0.15 nf={fingers}
+ ad={1.16*floor((fingers+1)/2)} as={1.16*(floor(fingers/2)+1)}
+ pd={8.58*floor((fingers+1)/2)} ps={8.58*(floor(fingers/2)+1)}
xdown line sel vss vss sky130_fd_pr__nfet_01v8 w={fingers} l=0.15 nf={fingers}
+ ad={0.29*floor((fingers+1)/2)} as={0.29*(floor(fingers/2)+1)}
+ pd={2.58*floor((fingers+1)/2)} ps={2.58*(floor(fingers/2)+1)}
.ends bias_line

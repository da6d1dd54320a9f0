* nemtrim stage-2 bias and slice drivers

.subckt bias vdd vss iref en rng c0 c1 c2 c3 c4 vg2 og0 og1 og2 og3 og4 og5 dg0 dg1 dg2 dg3 dg4 dg5 idet

* reference mirror, PMOS master and detector bias
xmaster vdd vss iref en pbias pref idet bias_master

* slice replica, 140 uA into one unit common source
xpr pr pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
xprc vg2 pref pr vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
xreps vg2 vg2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcvg2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32      $ 2 pF
xvgoff vg2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* One 4 um pull-up and one 1 um pull-down finger for each cascode finger that the line drives.
* The pull-up is the line's only RF ground, so it is sized to 0.1 of the gate reactance.
* The pull-ups are high-threshold devices: with en low every line sits low and they hold the
* whole supply. Standard pull-ups leaked 17 uA at ff, 1.62 V, 85 C; the hvt ones leave the core
* 2 to 4 uA there, and their lower drive moves the noise figure by less than 0.01 dB.
* Sizes are written out on every device because netgen ignores a parameter passed to a subcircuit.
xog0_up og0 ogs0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xog0_down og0 ogs0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xog1_up og1 ogs1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xog1_down og1 ogs1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xog2_up og2 ogs2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xog2_down og2 ogs2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
xog3_up og3 ogs3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=32 l=0.15 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
xog3_down og3 ogs3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8
+ ad=1.16 as=1.45 pd=10.32 ps=12.9
xog4_up og4 ogs4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=64 l=0.15 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
xog4_down og4 ogs4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16
+ ad=2.32 as=2.61 pd=20.64 ps=23.22
xog5_up og5 enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=128 l=0.15 nf=32
+ ad=18.56 as=19.72 pd=137.3 ps=145.9
xog5_down og5 enb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=32
+ ad=4.64 as=4.93 pd=41.28 ps=43.86
xdg0_up dg0 dgs0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=3
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
xdg0_down dg0 dgs0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xdg1_up dg1 dgs1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32
xdg1_down dg1 dgs1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=6
+ ad=0.87 as=1.16 pd=7.74 ps=10.32
xdg2_up dg2 dgs2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 nf=12
+ ad=6.96 as=8.12 pd=51.48 ps=60.06
xdg2_down dg2 dgs2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=12
+ ad=1.74 as=2.03 pd=15.48 ps=18.06
xdg3_up dg3 dgs3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=96 l=0.15 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54
xdg3_down dg3 dgs3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24
+ ad=3.48 as=3.77 pd=30.96 ps=33.54
xdg4_up dg4 dgs4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=192 l=0.15 nf=48
+ ad=27.84 as=29 pd=205.92 ps=214.5
xdg4_down dg4 dgs4 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=48
+ ad=6.96 as=7.25 pd=61.92 ps=64.5
xdg5_up dg5 dgs5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=384 l=0.15 nf=96
+ ad=55.68 as=56.84 pd=411.8 ps=420.4
xdg5_down dg5 dgs5 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=96
+ ad=13.92 as=14.21 pd=123.8 ps=126.4

.ends bias

* reference mirror, PMOS master and detector bias
* A subcircuit of its own, so that the decision-path benches can bias the detectors as the core
* does without simulating the slice drivers.
.subckt bias_master vdd vss iref en pbias pref idet

* reference mirror, self-biased cascode
* The resistor drop sets the mirror devices' drain voltage near 0.2 V, enough for their 2 uA a finger.
xrref iref nref vss sky130_fd_pr__res_high_po w=0.35 l=9.8 $ 10 kohm
xnrefc nref iref nrefm vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.19 pd=25.8 ps=28.38
xnref nrefm nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.19 pd=25.8 ps=28.38

* 56 uA sink for the PMOS master, off when en is low
xnsink nsm nref vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=28 ad=8.12 as=8.7 pd=64.12 ps=68.7
xnsinkc nsc iref nsm vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=28 ad=8.12 as=8.7 pd=64.12 ps=68.7
xnsw pref en nsc vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* PMOS master, self-biased cascode at 7 uA a finger
* The lvt devices keep the master's gate above 0.8 V at ss_cold, which the sink needs.
* Eight fingers, because the lvt threshold mismatch of two moved the slice current enough to
* give 0.2 dB of gain sigma at ff_cold. Four 20 kohm strips hold the cascode drop at the
* master's four times larger current.
xrpm0 pbias pref vss sky130_fd_pr__res_high_po w=0.35 l=20.2
xrpm1 pbias pref vss sky130_fd_pr__res_high_po w=0.35 l=20.2
xrpm2 pbias pref vss sky130_fd_pr__res_high_po w=0.35 l=20.2
xrpm3 pbias pref vss sky130_fd_pr__res_high_po w=0.35 l=20.2
xpm pm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xpmc pbias pref pm vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xpup pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector bias, 32 uA, so that the detector gate bias settles within 1 us of en
xpi pi pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=0.5 nf=2 ad=4.785 as=9.57 pd=17.08 ps=34.16
xpic idet pref pi vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=0.5 nf=2 ad=4.785 as=9.57 pd=17.08 ps=34.16

.ends bias_master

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


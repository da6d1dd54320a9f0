* Constant-gm bias for stage 1
.subckt gm_bias vdd vss en vb1

* Set the reference finger
* One 2 um finger at L = 0.15 um, the finger that stage 1 repeats 112 times.
xreference vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Degenerate the wide side
* Drawn at L = 0.5 um because its drain sits a PMOS gate-source drop below vdd (0.2 to 0.7 V
* over the corners), and at L = 0.15 um DIBL then moved gm*R by up to 27%.
* The 3.6 kohm resistor sets 33 uA and gm near 0.38 mS in the reference at tt.
xwide pgate vb1 source vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5
+ ad=4.35 as=5.8 pd=16.74 ps=22.32
xdegen source vss vss sky130_fd_pr__res_high_po w=1 l=10

* Mirror the branch current
* Wide fingers keep the gate-source drop low for headroom at 1.62 V.
xmirror_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xmirror_out vb1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* Invert enable
xinvert_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power down
xoff_gate vb1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_mirror pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start up
* The weak pull-up (about 1 uA) raises kick while vb1 is low, kick pulls the mirror gate
* down until the reference conducts, and the sense device then holds kick at vss.
xstart_pull kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_sense kick vb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_clear kick enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_kick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gm_bias

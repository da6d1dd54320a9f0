* Constant-gm bias for stage 1
.subckt gm_bias vdd vss en vb1 vc1

* Set the reference
* Twenty fingers of the input device at its current density, so stage 1 mirrors it 112:20.
* One finger gave a stage-1 current sigma of 15 % under mismatch: the cell and the mirror both
* carry the reference's threshold, and only its area brings that down.
xreference vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20
+ ad=5.8 as=6.38 pd=45.8 ps=50.38

* Degenerate the wide side
* It carries a tenth of the reference current through the PMOS ratio, so the reference's
* area does not cost its current twice. L = 0.5 um because its drain sits a PMOS gate-source
* drop below vdd, where DIBL at L = 0.15 um moved gm*R by up to 27 %.
* Two 1 um strips in parallel keep the narrow strip's corner spread, which offsets the
* loads' poly spread in the gain.
xwide pgate vb1 source vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48
xdegen0 source vss vss sky130_fd_pr__res_high_po w=1 l=10
xdegen1 source vss vss sky130_fd_pr__res_high_po w=1 l=10

* Mirror the wide branch 1:10 into the reference
* L = 1 um halves the PMOS threshold mismatch against 0.5 um at the same gate drive.
xmirror_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xmirror_out vb1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80
+ ad=58 as=59.45 pd=423.2 ps=433.78

* Bias the stage-1 cascode
* A stack of one input finger and one cascode finger at the input's density puts the cascode
* gate one input and one cascode gate-source drop up, so the input device's drain sits at the
* reference's drain voltage instead of following vdd. With the cascode gate on vdd, DIBL moved
* the stage-1 current by 13 % for each 0.18 V of supply. At 1.62 V the source runs out of
* headroom and the gate sits near vdd, as before.
xcasc_source vc1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xcasc_replica vc1 vc1 rep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput_replica rep rep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Ground the cascode gate at RF
* 4 pF, 16 ohm at 2.44 GHz against the cascode's gate capacitance near 0.3 pF.
xdecouple vc1 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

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

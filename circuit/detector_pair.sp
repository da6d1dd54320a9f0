* detector pair
.subckt detector_pair vdd vss idet ina inb outa outb

* bias from idet
* rtop (about 110 kohm) lifts the follower gates 0.22 V above the mirror diode, so the outputs sit
* near 0.3 V, inside the sink saturation and the PMOS comparator input range at every corner.
xrtop idet nb vss sky130_fd_pr__res_high_po w=0.35 l=120
* mirror diode, two 4/8 units carry the 2 uA
xmb1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate bias feeds, 47 kohm each, far above 25 ohm at RF
xrga idet ga vss sky130_fd_pr__res_high_po w=0.35 l=50
xrgb idet gb vss sky130_fd_pr__res_high_po w=0.35 l=50
* coupling caps, 1 pF against about 0.13 pF of gate load: 88 % of the tone reaches the gate
xcca ga ina sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccb gb inb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* followers, W/L 128 keeps 3 uA in weak inversion; WL 32 um2 for offset
xmfa vdd ga ha vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=33.16 ps=49.74
xmfb vdd gb hb vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=33.16 ps=49.74

* sinks, three 4/8 units each (3 uA); long L keeps gm/Id and so the offset low
xmsa ha nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=3 ad=2.32 as=3.48 pd=9.16 ps=13.74
xmsb hb nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=3 ad=2.32 as=3.48 pd=9.16 ps=13.74

* hold caps, 0.8 pF
xcha ha vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xchb hb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ripple filter
* Follower Cgs couples about 6 mV peak-to-peak of RF onto the hold node, so a 10 kohm and
* 0.1 pF section (with the comparator gate load) removes it before the comparator samples.
xrfa ha outa vss sky130_fd_pr__res_high_po w=0.35 l=10
xrfb hb outb vss sky130_fd_pr__res_high_po w=0.35 l=10
xcfa outa vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfb outb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends detector_pair

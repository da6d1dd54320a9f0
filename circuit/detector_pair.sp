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

* hold caps, 1.0 pF
xcha ha vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xchb hb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ripple filter
* The section is only 2 kohm and 0.2 pF, so the hold cap takes the comparator's kickback. Behind
* 10 kohm, the kickback moved the comparator's threshold by up to 1 mV from one decision to the next.
xrfa ha outa vss sky130_fd_pr__res_high_po w=0.35 l=1
xrfb hb outb vss sky130_fd_pr__res_high_po w=0.35 l=1
xcfa outa vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfb outb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends detector_pair

* detector pair
.subckt detector_pair vdd vss idet ina inb outa outb icmp

* bias from idet (about 29 uA)
* rtop lifts the follower gates 0.22 V above the mirror diode, so the outputs sit near 0.35 V,
* inside the sink saturation and the comparator's PMOS input range at every corner. The gates
* settle through rtop and the diode, about 10 kohm against both coupling caps, a tail near
* 120 ns that the trim's start at t_ready covers.
xrtop idet nb vss sky130_fd_pr__res_high_po w=0.35 l=6.42
* mirror diode, sixteen 4/8 units at about 1.8 uA each
* The long L keeps gm/Id, and so the sink mismatch, low.
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* gate bias feeds
* 5 kohm against 6 pF settles each gate in 30 ns and is still 200 times the gate node's
* impedance at 2.44 GHz.
xrga idet ga vss sky130_fd_pr__res_high_po w=0.35 l=4.4
xrgb idet gb vss sky130_fd_pr__res_high_po w=0.35 l=4.4
* coupling caps, 5.4 pF against about 0.6 pF of gate load
* The slope goes nearly as the square of the gate amplitude, so the divider is kept near 0.9.
xcca ga ina sky130_fd_pr__cap_mim_m3_1 w=51.9 l=51.9
xccb gb inb sky130_fd_pr__cap_mim_m3_1 w=51.9 l=51.9

* followers, W/L 512 keeps 11 uA in weak inversion
* WL 128 um2 for about 0.3 mV of offset at the outputs. The offset in dB goes as the root of the
* area, and the gate load that the coupling caps must outweigh goes as the area.
xmfa vdd ga outa vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
xmfb vdd gb outb vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22

* sinks, six units each (about 11 uA)
* The follower's transconductance, I/Ut, against the hold cap, its own source and the
* preamplifier's gate sets the detector's time constant. With the larger followers and
* preamplifier four units gave 27 ns at ss_hot_rhigh, six give about 20 ns.
xmsa outa nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmsb outb nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* hold caps, 2.4 pF
* The comparator's preamplifier gates sit on these nodes with no resistor between. Their
* capacitance goes to the preamplifier's common source, which follows the ripple, so only the
* hold cap keeps the follower source still at 2.44 GHz. The 7 to 9 mV of ripple is mostly the
* gate's tone fed through the follower's gate-source capacitance. A 4 pF cap halved it but
* raised the slope by only 2 %.
xcha outa vss sky130_fd_pr__cap_mim_m3_1 w=34.7 l=34.7
xchb outb vss sky130_fd_pr__cap_mim_m3_1 w=34.7 l=34.7

* comparator preamplifier bias, two units (about 3.6 uA)
xmcb icmp nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends detector_pair

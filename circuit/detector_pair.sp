* detector pair
.subckt detector_pair vdd vss idet ina inb outa outb icmp

* bias from idet (32 uA)
* rtop lifts the follower gates 0.22 V above the mirror diode, so the outputs sit near 0.35 V,
* inside the sink saturation and the comparator's PMOS input range at every corner. The gates
* settle through rtop and the diode, so 32 uA keeps that time constant near 60 ns.
xrtop idet nb vss sky130_fd_pr__res_high_po w=0.35 l=6.42
* mirror diode, sixteen 4/8 units at 2 uA each; long L keeps gm/Id and so the sink mismatch low
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=16 ad=9.28 as=10.44 pd=36.64 ps=41.22

* gate bias feeds
* 5 kohm against 3 pF settles each gate in 15 ns and is still 200 times the gate node's
* impedance at 2.44 GHz.
xrga idet ga vss sky130_fd_pr__res_high_po w=0.35 l=4.4
xrgb idet gb vss sky130_fd_pr__res_high_po w=0.35 l=4.4
* coupling caps, 2.7 pF against about 0.3 pF of gate load
* The slope goes nearly as the square of the gate amplitude, so the divider is kept near 0.9.
xcca ga ina sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7
xccb gb inb sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7

* followers, W/L 256 keeps 8 uA in weak inversion; WL 64 um2 for about 0.6 mV of pair offset
xmfa vdd ga outa vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=8 ad=18.56 as=23.2 pd=66.32 ps=82.9
xmfb vdd gb outb vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=8 ad=18.56 as=23.2 pd=66.32 ps=82.9

* sinks, four units each (8 uA)
* The follower's transconductance, I/Ut, against the hold cap and the preamplifier's gate sets
* the detector's time constant: 4 uA gave 26 ns at ss_hot_rhigh, 8 uA gives about 20 ns.
xmsa outa nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
xmsb outb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74

* hold caps, 2.4 pF
* The comparator's preamplifier gates sit on these nodes with no resistor between. Their
* capacitance goes to the preamplifier's common source, which follows the ripple, so only the
* hold cap keeps the follower source still at 2.44 GHz. Twice the sink current takes twice the
* cap for the same droop between peaks; ripple eats into the slope (about 4 mV of ripple here).
xcha outa vss sky130_fd_pr__cap_mim_m3_1 w=34.7 l=34.7
xchb outb vss sky130_fd_pr__cap_mim_m3_1 w=34.7 l=34.7

* comparator preamplifier bias, two units (4 uA)
xmcb icmp nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
.ends detector_pair

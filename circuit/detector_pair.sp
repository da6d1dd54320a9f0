* detector pair
.subckt detector_pair vdd vss idet ina inb outa outb icmp

* bias from idet (24 uA)
* rtop lifts the follower gates 0.22 V above the mirror diode, so the outputs sit near 0.37 V,
* inside the sink saturation and the comparator's PMOS input range at every corner. The gates
* settle through rtop and the diode, so 24 uA keeps that time constant near 50 ns.
xrtop idet nb vss sky130_fd_pr__res_high_po w=0.35 l=8.89
* mirror diode, twelve 4/8 units at 2 uA each; long L keeps gm/Id and so the sink mismatch low
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=12 ad=6.96 as=8.12 pd=27.48 ps=32.06

* gate bias feeds
* 5 kohm against 2.2 pF settles each gate in 11 ns and is still 150 times the gate node's
* impedance at 2.44 GHz.
xrga idet ga vss sky130_fd_pr__res_high_po w=0.35 l=4.4
xrgb idet gb vss sky130_fd_pr__res_high_po w=0.35 l=4.4
* coupling caps, 2.0 pF against about 0.2 pF of gate load
* The slope goes nearly as the square of the gate amplitude, so the divider is kept near 0.9.
xcca ga ina sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xccb gb inb sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* followers, W/L 192 keeps 4 uA in weak inversion; WL 48 um2 for about 0.75 mV of pair offset
xmfa vdd ga outa vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=6 ad=13.92 as=18.56 pd=49.74 ps=66.32
xmfb vdd gb outb vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=6 ad=13.92 as=18.56 pd=49.74 ps=66.32

* sinks, two units each (4 uA)
xmsa outa nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xmsb outb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* hold caps, 1.0 pF
* The comparator's preamplifier gates sit on these nodes with no resistor between, and add
* to the hold capacitance.
xcha outa vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xchb outb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* comparator preamplifier bias, two units (4 uA)
xmcb icmp nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
.ends detector_pair

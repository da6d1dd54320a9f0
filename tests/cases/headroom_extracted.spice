* flat core as Magic extracts it, one finger a device
.subckt lna_core vdd vss g1 s1 d1 d2 og5 dg5
X0 xstage1_mid xstage1_gate s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 s1 xstage1_gate xstage1_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 d1 vc1 xstage1_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 xstage2_x5 xstage2_g2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25
X4 d2 og5 xstage2_x5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X5 vdd dg5 xstage2_x5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X6 xstage2_x4 xstage2_g2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25
C0 d2 vss 12.5f
.ends

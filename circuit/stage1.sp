* Stage 1 cascode LNA
.subckt stage1 vdd vss g1 s1 d1 vb1 vc1 tank_side=19.5

* Block DC at the input
* 5 pF, so its reactance (13 ohm) costs only 0.85 nH more gate coil.
xblock g1 gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Feed the gate bias
* 5 kohm sets the gate settling after enable through the 5 pF block (tau near 30 ns)
* and costs under 0.1 dB of noise.
xbias vb1 gate vss sky130_fd_pr__res_high_po w=0.35 l=4.05

* Add gate-source MIM
* 0.44 pF with the device's 0.16 pF gives 0.6 pF, so omega_T,eff/omega_0 is near 4.7.
* The higher Gm1 cuts the input device's share of the noise at ss_hot_rhigh, and the gate
* coil grows to 7.1 nH to resonate the smaller capacitance.
xcgs gate s1 sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6

* Amplify with the reference finger of gm_bias
* 112 fingers of 2 um at L = 0.15 um, 3.5 mA at gm/Id near 12 (gm near 42 mS at tt).
xinput mid gate s1 vss sky130_fd_pr__nfet_01v8 w=224 l=0.15 nf=112
+ ad=32.48 as=33.06 pd=256.5 ps=261.1

* Cascode from the bias stack
* Same fingers as the input device. Its gate comes from gm_bias, so the input device's drain
* sits at the reference's drain voltage at every supply.
xcascode d1 vc1 mid vss sky130_fd_pr__nfet_01v8 w=224 l=0.15 nf=112
+ ad=32.48 as=33.06 pd=256.5 ps=261.1

* Tune the tank
* 0.77 pF at side 19.5 um resonates Ld1 = 2.45 nH near 2.44 GHz with the stage-2 input and
* the drawn core's wiring, most of it the bottom plate of the 16 pF coupling MIM on d1.
* Set tank_side for another load: C = 2 fF/um2 * (side + 0.15)^2.
xtank d1 vdd sky130_fd_pr__cap_mim_m3_1 w={tank_side} l={tank_side}

* Load the tank
* 134 ohm in parallel with the Ld1 loss (376 ohm at Q 10) gives Z1 near 99 ohm and Q near 2.6.
* The value centres the trim range between the least-gain and most-gain corners on the extracted
* core. A lighter load raises the stage-2 gate swing, and the low-range compression at ff_cold
* sets the limit.
xload d1 vdd vss sky130_fd_pr__res_high_po w=7 l=1.61

.ends stage1

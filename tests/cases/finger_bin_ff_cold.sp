dg1 line pull-down, six 1 um fingers as one device, at ff_cold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -40

vg g 0 0.9
vd d 0 0.9
xpull d g 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=6 ad=0.99 as=1.32 pd=7.98 ps=10.64

.control
op
let id = -i(vd)
echo "id = $&id"
.endc
.end

* trim controller bridge
.subckt controller vdd vss clk rst_n en range trim_start cmp code0 code1 code2 code3 code4 done
+ dac0 dac1 dac2 dac3 dac4 rng strobe

* buffer the inputs
xbclk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_2
xbrst rst_n vss vss vdd vdd rst_n_b sky130_fd_sc_hd__buf_1
xben en vss vss vdd vdd en_b sky130_fd_sc_hd__buf_1
xbrange range vss vss vdd vdd range_b sky130_fd_sc_hd__buf_1
xbstart trim_start vss vss vdd vdd trim_start_b sky130_fd_sc_hd__buf_1
xbcmp cmp vss vss vdd vdd cmp_b sky130_fd_sc_hd__buf_1

* convert to digital
aadc [clk_b rst_n_b en_b range_b trim_start_b cmp_b] [d_clk d_rst_n d_en d_range d_trim_start d_cmp] input_bridge
.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* controller logic in Icarus
* The image is compiled from rtl/sar_cosim.sv and rtl/sar_controller.sv into build/rtl, and $ROOT
* names the project root for the simulation.
acosim [d_clk d_rst_n d_en d_range d_trim_start d_cmp]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_done d_dac0 d_dac1 d_dac2 d_dac3 d_dac4 d_rng d_strobe_en]
+ sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=10p

* convert back to analog
adac [d_code0 d_code1 d_code2 d_code3 d_code4 d_done d_dac0 d_dac1 d_dac2 d_dac3 d_dac4 d_rng d_strobe_en]
+ [a_code0 a_code1 a_code2 a_code3 a_code4 a_done a_dac0 a_dac1 a_dac2 a_dac3 a_dac4 a_rng a_strobe_en]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p

* buffer the outputs
xbcode0 a_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbcode1 a_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbcode2 a_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbcode3 a_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbcode4 a_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbdone a_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbdac0 a_dac0 vss vss vdd vdd dac0 sky130_fd_sc_hd__buf_2
xbdac1 a_dac1 vss vss vdd vdd dac1 sky130_fd_sc_hd__buf_2
xbdac2 a_dac2 vss vss vdd vdd dac2 sky130_fd_sc_hd__buf_2
xbdac3 a_dac3 vss vss vdd vdd dac3 sky130_fd_sc_hd__buf_2
xbdac4 a_dac4 vss vss vdd vdd dac4 sky130_fd_sc_hd__buf_2
xbrng a_rng vss vss vdd vdd rng sky130_fd_sc_hd__buf_2

* gate the strobe
* The enable changes only on falling clk edges, so the AND passes whole high phases of clk.
xbse a_strobe_en vss vss vdd vdd strobe_en_b sky130_fd_sc_hd__buf_1
xand clk_b strobe_en_b vss vss vdd vdd strobe_raw sky130_fd_sc_hd__and2_1
xbstrobe strobe_raw vss vss vdd vdd strobe sky130_fd_sc_hd__clkbuf_2
.ends controller

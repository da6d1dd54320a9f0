# sar_controller constraints

source /opt/signoff/sdc.tcl

# Clock, 20 MHz
# The uncertainty stands for the microcontroller clock's jitter.
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drive and load the ports
# The controller bridge drives each input through a buf_1 (clk through a
# buf_2), and each output drives a buf_2 and its wire.
set inputs [list [get_ports rst_n] [get_ports en] [get_ports range] [get_ports trim_start] [get_ports cmp]]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_load 0.01 $outputs

# Budget the microcontroller's ports
# rst_n, en, range and trim_start come from microcontroller registers on the
# rising edge, and code and done go to registers on the next one. Each side
# takes 40% of the period, which leaves 10 ns for the trim_start to done path.
# The clears of rst_n and en are timed too, as recovery and removal at their
# registers. No minimum delay is credited to the launching registers.
set outside [at_mean_arrival clk]
set microcontroller_inputs [list [get_ports rst_n] [get_ports en] [get_ports range] [get_ports trim_start]]
set_input_delay {*}$outside -max [expr {0.4 * $period}] $microcontroller_inputs
set_input_delay {*}$outside -min 0.0 $microcontroller_inputs
set microcontroller_outputs [list {*}[get_ports code*] [get_ports done]]
set_output_delay {*}$outside -max [expr {0.4 * $period}] $microcontroller_outputs
set_output_delay {*}$outside -min 0.0 $microcontroller_outputs

# Budget the comparator
# The strobe rises with clk, the StrongARM decides within 10 ns and its SR
# latch holds cmp until the next strobe. A quarter period covers the decision
# with the gating AND and the buffers, ahead of the falling edge that samples.
set_input_delay {*}$outside -max [expr {0.25 * $period}] [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

# Budget the analog outputs
# dac and rng set the slice line drivers, which then settle for at least the
# 100 ns ahead of the first strobe, so 40% of the period is ample.
set analog_outputs [list {*}[get_ports dac*] [get_ports rng]]
set_output_delay {*}$outside -max [expr {0.4 * $period}] $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# strobe_en gates clk in an AND outside, so it must change only while clk is
# low. It must settle 5 ns ahead of the next rising edge for the buffer and the
# AND, and must not move before the falling edge that launches it has reached
# the AND, whose clk branches off at about the registers' mean arrival.
set_output_delay {*}$outside -max 5.0 [get_ports strobe_en]
set_output_delay {*}$outside -clock_fall -min -add_delay 0.0 [get_ports strobe_en]

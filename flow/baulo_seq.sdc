# baulo_seq constraints, for the flow and for the seq_flow bench
source /opt/signoff/sdc.tcl

# 300 kHz clock
set period [expr {1.0e3 / 0.3}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]
set asynchronous [get_ports {en vin_ok vccd_ok vout_ok}]
set static [get_ports {sel[0] sel[1]}]

# Asynchronous inputs
# EN, VIN_OK, VCCD_OK and VOUT_OK enter through two-flop synchronisers, and EN,
# VIN_OK and VCCD_OK also clear registers asynchronously. They keep a bound on
# their delay into the registers and no hold check.
set_input_delay 0 -clock clk $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# SEL is set before EN rises and held while the macro runs, so its paths to
# TAP are not timed.
set_input_delay 0 {*}$outside $static
set_false_path -from $static

# Enables into the level shifters, a fifth of the period outside
set_output_delay -max [expr {0.2 * $period}] {*}$outside [all_outputs]
set_output_delay -min 0 {*}$outside [all_outputs]

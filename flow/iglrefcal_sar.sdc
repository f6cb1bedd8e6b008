# iglrefcal SAR constraints

current_design iglrefcal_sar

# 1 MHz clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
# cmp comes from the readout inverter, clk, rst_n, pd and vtrim from kit buffers, and
# each output drives a sky130_fd_sc_hd__buf_1 (2 fF) through about 10 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {clk rst_n pd vtrim[*]}]
set_load 0.012 [all_outputs]

# Port timing at the pins
# rst_n, pd and vtrim move without regard to clk, and cmp is synchronised inside
# the block. All four are still timed against clk, so the flow repairs their hold
# and removal paths. A release of rst_n inside the recovery window delays the
# calibration by one cycle at most, because the first edge after it changes only
# count[0] and the vtrim stage, which is loaded again on every edge. A fall of pd
# inside the recovery window of the sleep flops can leave the first one
# metastable, and the second one, whose input is still high, holds sleep for the
# cycle it needs to settle. A change of vtrim inside the setup window reaches the
# stage one cycle later, and no other flop reads the pins.
set_input_delay -max 200 -clock clk [get_ports {cmp rst_n pd vtrim[*]}]
set_input_delay -min 0 -clock clk [get_ports {cmp rst_n pd vtrim[*]}]
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Derate of 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

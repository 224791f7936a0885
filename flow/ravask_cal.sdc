# ----------------------------------------------------------------------------
# ravask_cal.sdc    timing constraints of the calibration logic
# ----------------------------------------------------------------------------

current_design ravask_cal

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 295.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set inputs  [get_ports {en comp}]
set outputs [get_ports {settle clamp hold inject valid trim[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk en comp}]
set_load 0.010 $outputs

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_input_delay  -clock clk -max 30.0 $inputs
set_input_delay  -clock clk -min  0.0 $inputs
set_output_delay -clock clk -max 60.0 $outputs
set_output_delay -clock clk -min  0.0 $outputs

# en only releases the reset synchroniser and comp only feeds a two-flop
# synchroniser, so both are asynchronous to clk. They lose the hold and
# removal checks and keep a 40 ns bound, 10 ns past the input delay.
set_max_delay -ignore_clock_latency 40.0 -from $inputs
set_false_path -hold -from $inputs

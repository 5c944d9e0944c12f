# ============================================================================
# constraint.sdc   timing constraints of the element-select logic
# ============================================================================

current_design henna_select

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 195.3125

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The flow reads this file again once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# Each output drives one sg13g2_buf_1 input (2.3 fF) and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set inputs [get_ports {code[*] freeze rst_n}]

set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min 0.5                        -clock clk $inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The retiming cells take sel during a write pulse that starts as clk falls
# and has ended 1.6 ns later at the far cell at the slow corner (element
# testbench, extracted cell, 85 C), half a period after sel leaves the
# registers. sel must be there 5 ns ahead and hold until 2.5 ns after the
# edge, which covers the pulse with 0.9 ns to spare.
set retime_pulse_end 2.5

set_output_delay -max 5.0 -clock clk -clock_fall [get_ports {sel[*]}]
set_output_delay -min [expr {-$retime_pulse_end}] -clock clk -clock_fall [get_ports {sel[*]}]

# The cells' testbench moves sel from clk rising on, so no sel may change
# before clk rises.
set_output_delay -min 0.0 -clock clk -add_delay [get_ports {sel[*]}]

set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {ptr[*]}]
set_output_delay -min 0.0                        -clock clk [get_ports {ptr[*]}]

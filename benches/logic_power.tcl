# ============================================================================
# logic_power.tcl   OpenSTA power of the synthesised select logic
# ============================================================================

set liberty $::env(LOGIC_POWER_LIBERTY)
set netlist $::env(LOGIC_POWER_NETLIST)
set vcd     $::env(LOGIC_POWER_VCD)
set scope   $::env(LOGIC_POWER_SCOPE)

read_liberty $liberty
read_verilog $netlist
link_design  henna_select

# ----------------------------------------------------------------------------
# Clock and boundary
# ----------------------------------------------------------------------------
# Every select line drives one kit buffer, so that is its load.
create_clock -name clk -period [expr {1.0e3 / 5.12}] [get_ports clk]
set_input_transition 0.2 [all_inputs]
set_load [get_property [get_lib_pins */sg13g2_buf_1/A] capacitance] [get_ports sel*]

# ----------------------------------------------------------------------------
# Activity and power
# ----------------------------------------------------------------------------
read_vcd -scope $scope $vcd
report_activity_annotation
report_power -digits 6

# ----------------------------------------------------------------------------
# constraint.sdc  clock and port budgets of the decimator back-end
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set period 10.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__xor2_1   -pin X [get_ports {qp[*] qn[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [get_ports rst]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

set outside [at_mean_arrival clk]
set inputs  [get_ports {qp[*] qn[*] rst}]

# qp and qn leave the FDC flip-flops and XOR, which run on the macro's own
# clock tree, so 30% of the period also covers the skew between the trees.
# The reset comes from a register of the system and gets the same budget.
set_input_delay  {*}$outside -max [expr {0.30 * $period}] $inputs
set_input_delay  {*}$outside -min 0.0                     $inputs

# y and valid go to a register of the system, whose setup and wiring take
# 30% of the period.
set_output_delay {*}$outside -max [expr {0.30 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                     [all_outputs]

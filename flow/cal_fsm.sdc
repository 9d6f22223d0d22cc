# cal_fsm at 40 MHz, with a 5% derate early and late.

set period 25.0
create_clock -name clk -period $period [get_ports clk]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drive and load
# clk comes through a kit clock buffer, better from pa_cmp's SR latch and rst_n from outside the
# core; buf_2 stands for the latter two. Each output drives a gate of a few fF (the bank's first
# inverter, the S/H's NOR) across up to a few hundred um of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {better rst_n}]
set_load 0.03 [all_outputs]

# Inputs
# better settles after the comparator's strobe on the falling edge (50% of the period) and its
# decision of at most 2 ns (58%); 70% leaves room for the latch and the wire. cal_fsm has no reset
# synchroniser, so rst_n must be released in step with clk and gets the same budget, which times
# its recovery and removal. Hold is judged as if either could change right at the edge.
set_input_delay -clock clk -max [expr {0.70 * $period}] [get_ports {better rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {better rst_n}]

# Outputs
# PA and detector settle within 10 ns of a code step, before the strobe at the falling edge, so
# the code must reach the bank within 2.5 ns of the rising edge: 90% of the period is outside.
# load and done take the same budget.
set_output_delay -clock clk -max [expr {0.90 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

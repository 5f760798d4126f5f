# tick_ctrl: timing constraints. Units are the kit Liberty's: ns and pF.
# Only ports and leaf pins are named here, so the file reads the same before and after flattening.

set clk_period 10000.0

# clk comes from the oscillator at about 100 kHz
create_clock -name clk -period $clk_period [get_ports clk]

# setup keeps 1 % of the period as margin for the oscillator's cycle-to-cycle jitter; a same-edge
# hold check sees no jitter, so hold keeps a small margin for the clock tree only
set_clock_uncertainty -setup [expr {0.01 * $clk_period}] [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# ideal until the clock tree is built; the flow sets ::clock_tree_built once it is, and this
# file is read again then
if {[info exists ::clock_tree_built]} {
  set_propagated_clock [get_clocks clk]
}

# +-5 % on every cell and net delay, on top of the slow and fast Liberty corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# each input is modelled as driven by a small kit buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# run and bias_ok come from the analog blocks with no phase relation to clk. Their fall clears
# the logic at once (asynchronous reset) and their rise reaches the counter only through the
# two-flop synchroniser, so no path starting at them is timed. The input delay is there only so
# that no input is left unconstrained.
set_input_delay 0.0 -clock clk [get_ports {run bias_ok}]
set_false_path -from [get_ports {run bias_ok}]

# clk_out is clk passed through an and2 with run and bias_ok and the kit clock gate
# (sky130_fd_sc_hd__dlclkp_1, whose gating check STA takes from the Liberty cell); it is declared
# as a clock, so timing treats the output as one and not as data, with the gate's delay in its
# latency
create_generated_clock -name clk_out -source [get_ports clk] -divide_by 1 [get_ports clk_out]

# ready is budgeted against clk: 20 % of the period is left to the consumer's side, and the
# consumer's hold needs nothing beyond the clock-to-output delay
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports ready]
set_output_delay -min 0.0 -clock clk [get_ports ready]

# 20 fF on every output for the route and the consumer's input
set_load 0.02 [all_outputs]

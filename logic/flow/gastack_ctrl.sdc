# ------------------------------------------------------------------
# gastack_ctrl.sdc   timing constraints of the controller
# ------------------------------------------------------------------
current_design gastack_ctrl

# Clock
# 20 ns, 8.6 ns inside the period of the fastest clock that the clock
# frequency row allows (35 MHz, 28.6 ns)
set period 20.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Pins
# Each input is driven by a kit buf_1, as in the co-simulated controller,
# and each output carries 10 fF, several times a buf_1 input.
set inputs  [get_ports {PD TXEN RDY REG}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs
set_load 0.01 $outputs
set_max_transition 1.5 [current_design]

# Asynchronous pins
# PD, TXEN, RDY and REG come from analog blocks with no relation to CLK, and
# the outputs go to blocks that CLK does not sample. The delays of zero only
# put these paths under the clock. Each is then held within half a period,
# one phase of CLK, and has no hold check, because no edge of CLK captures
# it.
set_input_delay  0 -clock clk $inputs
set_output_delay 0 -clock clk $outputs
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from $inputs
set_max_delay [expr {$period / 2}] -ignore_clock_latency -to $outputs
set_false_path -hold -from $inputs
set_false_path -hold -to $outputs

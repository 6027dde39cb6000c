# ------------------------------------------------------------------------------
# nunrc_wake.sdc  Timing constraints of the wake sequencer
# ------------------------------------------------------------------------------
current_design nunrc_wake

set clk_period 100.0
set clk_io_pct 0.2

# clock
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set inputs  [get_ports {PD COUNT[*]}]
set outputs [get_ports {INT_SHORT READY}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock CLK $inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock CLK $outputs

# PD is asynchronous to CLK and its fall is resolved by release_sync, so its
# removal and gate hold checks are cut. Recovery and gate setup keep the bound.
set_false_path -hold -from [get_ports PD]

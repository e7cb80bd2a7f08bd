# ----------------------------------------------------------------------------
# constraint.sdc - row sequencer timing at 50 MHz
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clock
set clk_period 20.0
set port_budget [expr {0.25 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
# Every port other than the clock is timed, rst_n included. The outputs
# drive the pixel and column line drivers.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $port_budget $inputs
set_input_delay  {*}$outside -min 0.0          $inputs
set_output_delay {*}$outside -max $port_budget $outputs
set_output_delay {*}$outside -min 0.0          $outputs

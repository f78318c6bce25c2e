# ------------------------------------------------------------------------------
# decimator.sdc    Constraints of the sinc3 decimator at 8 MHz
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 125.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates, drivers and loads
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets from the mean clock arrival
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The modulator changes its bit at most 2.5 ns after the falling edge, and
# never before it.
set_input_delay  {*}$outside -max 70.0 [get_ports bitstream]
set_input_delay  {*}$outside -min 62.5 [get_ports bitstream]

set_output_delay {*}$outside -max 25.0 [get_ports {code[*] code_valid}]
set_output_delay {*}$outside -min 0.0  [get_ports {code[*] code_valid}]

# ------------------------------------------------------------------------------
# Asynchronous reset
# ------------------------------------------------------------------------------

# rst_n clears the synchroniser without a clock, and only its release is
# retimed, so the port keeps a bound on its delay and no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

current_design wakeup_qualifier

# CLOCK
# clock_raw is 1.000 MHz once trimmed. The untrimmed range reaches about
# 1.3 MHz at the fast end of the frequency code, and the RC corners move that
# by some 15% more, so the period is set at 500 ns (2 MHz) to keep margin over
# every code and corner. The gate flip-flop takes clock_ready on the falling
# edge, so the tightest register path has half of that.
set period 500.0
create_clock -name clock_raw -period $period [get_ports clock_raw]
set_clock_uncertainty -setup 0.5 [get_clocks clock_raw]
set_clock_uncertainty -hold 0.1 [get_clocks clock_raw]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# enable and power_good only reach the asynchronous clears, and neither is
# timed to clock_raw. Their releases come while clock_raw is held low: enable
# rises with the core off, and power_good rises with the latch still in clear,
# about half a period ahead of the first rising edge. They are given a quarter
# period after a rising edge, which leaves a quarter period to the falling edge
# that clocks gate_open. A release during a short enable low pulse with the
# core running is not bounded by this. It can move the count by one edge, and
# the gate still moves only on a falling edge.
set asynchronous_inputs [get_ports {enable power_good}]
set_input_delay -clock clock_raw -max [expr {0.25 * $period}] $asynchronous_inputs
set_input_delay -clock clock_raw -min 0.0 $asynchronous_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# OUTPUTS
# gate_open feeds the clock driver's gate with clock_raw and must settle in
# the low phase. A quarter period is kept for the gate and the wiring, and the
# same for clock_ready, which the power switch and the pin see.
set_output_delay -clock clock_raw -max [expr {0.25 * $period}] [all_outputs]
set_output_delay -clock clock_raw -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

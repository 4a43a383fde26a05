# ==============================================================================
# constraint.sdc  DWA logic timing, logic clock phi2d
# ==============================================================================

current_design dwa

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name phi2d -period 25 [get_ports clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set_input_delay 0 -clock phi2d [get_ports {t* rst_n}]
set_output_delay 0 -clock phi2d [get_ports {pos* neg* dout*}]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# T settles 1.5 ns after the latch edge and POS/NEG must reach the unit
# drivers 0.3 ns before phi2v, so the logic between them gets 1.5 ns.
set_max_delay 1.5 -from [get_ports t*] -to [get_ports {pos* neg*}]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ==============================================================================
# bridge_delays.tcl  Logic delays for the d_cosim bridges
# ==============================================================================

# Writes "delay_ns slew_ns" of the slowest path from T to POS/NEG at one
# Liberty corner, for the mixed-signal run until the routed flow exists.

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set out     $::env(OUT)

read_liberty $liberty
read_verilog $netlist
link_design dwa

create_clock -name logic -period 25 [get_ports clk]
set_input_delay 0 -clock logic [get_ports t*]
set_output_delay 0 -clock logic [get_ports {pos* neg*}]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

set path [lindex [find_timing_paths -from [get_ports t*] -to [get_ports {pos* neg*}] -path_delay max] 0]
set last [lindex [get_property $path points] end]
set arrival [get_property $last arrival]
set slew [get_property [get_property $last pin] slew_max]

set handle [open $out w]
puts $handle [format "%.4f %.4f" $arrival $slew]
close $handle
exit

set period 10.0
set derate 0.05

# CLOCK
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# MACRO PORTS
# The macro takes its inputs 1.0 ns before to 0.5 ns after the rising edge,
# and its read data is valid 4.0 ns after the edge at the slowest corner. Q
# never moves within 1.0 ns of the edge, the start of the fastest access.
set to_macro [get_ports {MEM_CE MEM_WE MEM_SLEEP MEM_A[*] MEM_D[*]}]
set_output_delay -clock clk -max 1.0 $to_macro
set_output_delay -clock clk -min -0.5 $to_macro
set_input_delay -clock clk -max 4.0 [get_ports {MEM_Q[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {MEM_Q[*]}]

# USER PORTS
# User inputs pass the mux to the macro while no test runs, so they must
# arrive 3.0 ns before the edge and hold 0.5 ns after it.
set user_inputs [get_ports {CE WE SLEEP A[*] D[*]}]
set_input_delay -clock clk -max [expr {$period - 3.0}] $user_inputs
set_input_delay -clock clk -min 0.5 $user_inputs
set_input_delay -clock clk -max 2.0 [get_ports RST_N]
set_input_delay -clock clk -min 0.5 [get_ports RST_N]
set_output_delay -clock clk -max 2.0 [get_ports {BUSY DONE FAIL FAIL_ADDR[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {BUSY DONE FAIL FAIL_ADDR[*]}]

# TEST is asynchronous and meets two synchroniser flops, so it keeps only a
# bound on its wire and no hold check.
set_input_delay -clock clk 0.0 [get_ports TEST]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports TEST]
set_false_path -hold -from [get_ports TEST]

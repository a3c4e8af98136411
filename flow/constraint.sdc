set period 41.667

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# outputs drive the analog enables and gain lines, which need them within the cycle
set_output_delay 0 -clock clk [all_outputs]

# asynchronous inputs
# EN and GAIN reach only synchronisers, the clock gate's latch and the asynchronous clears, so they keep a bound
# of one period and no hold check
set asynchronous [get_ports {EN GAIN0 GAIN1 GAIN2 GAIN3}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay -ignore_clock_latency $period -from $asynchronous
set_false_path -hold -from $asynchronous

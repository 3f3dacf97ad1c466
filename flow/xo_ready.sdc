current_design xo_ready

create_clock -name clk_raw -period 62.5 [get_ports clk_raw]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# slicer output buffer and the IP's loads
set_input_transition 0.3 [all_inputs]
set_load 0.05 [all_outputs]

# en and amp_ok are asynchronous, and only their release is used, through the synchroniser
set_false_path -from [get_ports {en amp_ok}]
set_false_path -to [get_ports {ready slicer_on slicer_run}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

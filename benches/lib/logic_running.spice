* the logic that switches while READY is high: synchroniser, READY and enable
* flops, both clock gates and the gates of rst_n and the slicer's switches. The
* counter is idle once READY is high, its clock gate shut, so it is left out.
.include ../../cells/xo_ready.spice
xready vdd 0 en amp_ok clk_raw ready clk slicer_on slicer_run xo_ready_run

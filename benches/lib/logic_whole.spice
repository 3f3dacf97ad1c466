* the whole logic, counter included, for benches that start the IP
.include ../../cells/xo_ready.spice
xready vdd 0 en amp_ok clk_raw ready clk slicer_on slicer_run xo_ready

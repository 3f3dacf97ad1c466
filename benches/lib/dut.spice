* the blocks wired exactly as xo16m wires them, at deck level so that
* .probe i(xisrc,4) can read the core current (ngspice drops a .probe that
* names the port; the vector is xisrc:out#branch, read as i(xisrc:out))
* EN is net en, which a bench ties to vdd or drives; the logic comes from
* logic_running.spice or logic_whole.spice
xenable vdd 0 en enb vbp vbpc vbn vbnc isrc_gate start vdd_bias xo_enable
xref vdd_bias 0 vbp vbpc vbn vbnc vmirror vbn start xo_ref
xisrc vdd_bias vbp vbpc xo 0 vbn vbnc vmirror isrc_gate isrc_gate xo_isrc
xcore xi xo 0 xo_core
xcload xi xo 0 xo_cload
xslicer vdd 0 xi clk_raw slicer_on slicer_run xo_slicer
xdetect vdd 0 xi vbn vbnc en amp_ok xo_detect

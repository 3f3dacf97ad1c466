* xo16m top level, wiring only
.subckt xo16m VDD VSS XI XO EN CLK READY
* power-down of the bias lines, and the supply of the start-up follower
xenable VDD VSS EN enb vbp vbpc vbn vbnc isrc_gate start vdd_bias xo_enable
xref vdd_bias VSS vbp vbpc vbn vbnc vmirror vbn start xo_ref
* the source's regulation loop closes here, from its amplifier to its cascode's gate
xisrc vdd_bias vbp vbpc XO VSS vbn vbnc vmirror isrc_gate isrc_gate xo_isrc
xcore XI XO VSS xo_core
xcload XI XO VSS xo_cload
xslicer VDD VSS XI clk_raw slicer_on slicer_run xo_slicer
xdetect VDD VSS XI vbn vbnc EN amp_ok xo_detect
* CLK leaves through the logic's clock gate; the logic also switches the slicer
xready VDD VSS EN amp_ok clk_raw READY CLK slicer_on slicer_run xo_ready
.ends xo16m

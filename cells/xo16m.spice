* xo16m top level, wiring only
.subckt xo16m VDD VSS XI XO CLK EN
* enb is for the blocks that power down with the bias chain
xenable VDD VSS EN enb vbp vbpc vbn vbnc isrc_gate start xo_enable
xref VDD VSS vbp vbpc vbn vbnc vmirror vbn start xo_ref
* the source's regulation loop closes here, from its amplifier to its cascode's gate
xisrc VDD vbp vbpc XO VSS vbn vbnc vmirror isrc_gate isrc_gate xo_isrc
xcore XI XO VSS xo_core
xcload XI XO VSS xo_cload
xslicer VDD VSS XI CLK xo_slicer
.ends xo16m

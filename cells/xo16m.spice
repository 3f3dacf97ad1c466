* xo16m top level, wiring only
.subckt xo16m VDD VSS XI XO CLK
xref VDD VSS vbp vbpc vbn vbnc vmirror vbn xo_ref
* the source's regulation loop closes here, from its amplifier to its cascode's gate
xisrc VDD vbp vbpc XO VSS vbn vbnc vmirror isrc_gate isrc_gate xo_isrc
xcore XI XO VSS xo_core
xcload XI XO VSS xo_cload
xslicer VDD VSS XI CLK xo_slicer
.ends xo16m

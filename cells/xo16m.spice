* xo16m top level, wiring only
.subckt xo16m VDD VSS XI XO CLK
xref VDD VSS vbp vbpc vbn vbnc vmirror vbn xo_ref
xisrc VDD vbp vbpc XO VSS vbn vbnc vmirror xo_isrc
xcore XI XO VSS xo_core
xcload XI XO VSS xo_cload
xslicer VDD VSS XI CLK xo_slicer
.ends xo16m

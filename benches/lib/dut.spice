* the blocks wired exactly as xo16m wires them, at deck level so that
* .probe i(xisrc,4) can read the core current (ngspice drops a .probe that
* names the port; the vector is xisrc:out#branch, read as i(xisrc:out))
* en tied to vdd, so the IP runs from the start of the supply
xenable vdd 0 vdd enb vbp vbpc vbn vbnc isrc_gate start xo_enable
xref vdd 0 vbp vbpc vbn vbnc vmirror vbn start xo_ref
xisrc vdd vbp vbpc xo 0 vbn vbnc vmirror isrc_gate isrc_gate xo_isrc
xcore xi xo 0 xo_core
xcload xi xo 0 xo_cload
xslicer vdd 0 xi clk vdd vdd xo_slicer

pincap: the IP's own capacitance on each crystal pin at 16 MHz, load capacitors excluded

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/board.spice
.include benches/lib/logic_running.spice

vsup vsup 0 {vdd}
* EN tied to VDD, as the port table allows
vtie_en en vdd 0

* the IP as xo16m wires it, without xo_cload
xenable vdd 0 vdd enb vbp vbpc vbn vbnc isrc_gate start vdd_bias xo_enable
xref vdd_bias 0 vbp vbpc vbn vbnc vmirror vbn start xo_ref
xisrc vdd_bias vbp vbpc xo 0 vbn vbnc vmirror isrc_gate isrc_gate xo_isrc
xcore xi xo 0 xo_core
xslicer vdd 0 xi clk_raw slicer_on slicer_run xo_slicer
xdetect vdd 0 xi vbn vbnc en amp_ok xo_detect

* test currents, one pin at a time
ixi 0 xi dc 0 ac 1
ixo 0 xo dc 0 ac 0

.control
op

* z parameters from the two drives, then y = inverse of z
ac lin 1 16meg 16meg
let z11 = v(xi)
let z21 = v(xo)
alter @ixi[acmag] = 0
alter @ixo[acmag] = 1
ac lin 1 16meg 16meg
let z12 = v(xi)
let z22 = v(xo)
let det = ac1.z11 * z22 - z12 * ac1.z21
let w = 2 * pi * 16e6

* short-circuit input capacitance of each pin, less the board's pad
let xi_pin_pf = (imag(z22 / det) / w - @cpad_xi[capacitance]) * 1e12
let xo_pin_pf = (imag(ac1.z11 / det) / w - @cpad_xo[capacitance]) * 1e12
let xi_pin_us = real(z22 / det) * 1e6
let xo_pin_us = real(ac1.z11 / det) * 1e6
print xi_pin_pf xo_pin_pf xi_pin_us xo_pin_us
.endc
.end

offcurrent: supply current of the IP held off by EN, from a transient

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/board.spice
.include benches/lib/crystal.spice

vsup vsup 0 {vdd}
xc0 xi xo xtal_c0
xmotional xi xo xtal_motional vc0=0

* en low from a logic-level source
ven en_source 0 0
ren en_source en 1k

* the blocks as benches/lib/dut.spice wires them, en from the bench
xenable vdd 0 en enb vbp vbpc vbn vbnc isrc_gate start xo_enable
xref vdd 0 vbp vbpc vbn vbnc vmirror vbn start xo_ref
xisrc vdd vbp vbpc xo 0 vbn vbnc vmirror isrc_gate isrc_gate xo_isrc
xcore xi xo 0 xo_core
xcload xi xo 0 xo_cload

* The slicer has no power-down and draws about 20 uA, so it is left out, and
* the clock load rests low as the gated CLK will. The slicer, the detector and
* the ready logic belong here, on vdd and en, once they power down.
rclk clk 0 1meg

* An operating point that fails falls back to a transient one without a word,
* so the current is read from a transient that starts at it and must hold.
.control
tran 100n 40u
let supply = -i(vsup)
wrdata offcurrent.txt supply
.endc
.end

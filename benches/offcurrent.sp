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

* the whole IP, en from the bench
.include benches/lib/dut.spice
.include benches/lib/logic_whole.spice

* An operating point that fails falls back to a transient one without a word,
* so the current is read from a transient that starts at it and must hold.
.control
tran 100n 40u
let supply = -i(vsup)
wrdata offcurrent.txt supply
.endc
.end

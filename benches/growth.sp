growth: negative resistance from the growth of a small oscillation, whole circuit

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/board.spice
.include benches/lib/crystal.spice
.include benches/lib/dut.spice
.include benches/lib/logic_running.spice

vsup vsup 0 {vdd}
* EN tied to VDD, as the port table allows
vtie_en en vdd 0
xc0 xi xo xtal_c0

* preset of 1 V on cm, 0.5 uA of motional current and about 0.25 mV at the pins
xxtal xi xo xtal_motional vc0=1

* trapezoidal rule at growth's step, checked by the xtalring bench; KLU for
* the size of the matrix
.option method=trap klu
.save i(v.xxtal.vpre)

.control
op
let rm = @r.xxtal.rm[resistance]
let lm = @l.xxtal.lm[inductance]
wrdata growth_crystal.txt rm lm
destroy all

tran 45p 18.8u 0 45p
wrdata growth_motional.txt i(v.xxtal.vpre)
.endc
.end

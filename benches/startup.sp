xo16m start-up on a 10 us supply ramp, whole circuit

* The figure is taken against a second set of bias blocks that runs at the
* same corner and supply from t = 0, its operating point started with
* .nodeset at the running state and never ramped. A core current that stays
* dead therefore reads near 100%, and the run's own final value is never the
* target.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/dut.spice
.include benches/lib/logic_whole.spice
* EN tied to VDD, as the port table allows
vtie_en en vdd 0
.include benches/lib/board.spice
.include benches/lib/crystal.spice

* the blocks that a configuration of one drawn block does not list
.include cells/xo_enable.spice
.include cells/xo_isrc.spice
.include cells/xo_core.spice
.include cells/xo_cload.spice
.include cells/xo_slicer.spice
.include cells/xo_detect.spice

* ramped circuit, every node at 0 before the ramp
vsup vsup 0 pwl(0 0 10u {vdd})
xc0 xi xo xtal_c0
xmotional xi xo xtal_motional vc0=0

* running copy of the bias chain and its load
vrun vddrun 0 {vdd}
xrefrun vddrun 0 vbprun vbpcrun vbnrun vbncrun vmirrorrun vbnrun vddrun xo_ref
xisrcrun vddrun vbprun vbpcrun xorun 0 vbnrun vbncrun vmirrorrun isrc_gaterun isrc_gaterun xo_isrc
xcorerun xirun xorun 0 xo_core
xcloadrun xirun xorun 0 xo_cload
.nodeset v(vbprun)={vdd-0.6} v(vbpcrun)={vdd-0.85} v(vbnrun)=0.68 v(vbncrun)=0.95

.probe i(xisrc,4) i(xisrcrun,4)

.control
save i(xisrc:out) i(xisrcrun:out)
tran 10n 40u 0 20n
let ramped = i(xisrc:out)
let running = i(xisrcrun:out)
wrdata startup.txt ramped running
.endc
.end

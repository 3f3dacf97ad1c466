restart: core current after EN rises, from power-down and at the end of the supply ramp

* Two runs of one circuit. In the first, every node starts settled with EN low
* and full supply, and EN rises at 2 us. In the second, every node starts at 0,
* the supply ramps for 10 us with EN low, and EN rises at 10 us. Each is taken
* against a second set of bias blocks that runs at the same corner and supply
* from t = 0, its operating point started with .nodeset at the running state,
* so a core current that stays dead reads near 100%.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/board.spice
.include benches/lib/crystal.spice

.param ramp=0
.param rise={2u + 8u * ramp}
vsup vsup 0 pwl(0 {vdd * (1 - ramp)} 10u {vdd})
xc0 xi xo xtal_c0
xmotional xi xo xtal_motional vc0=0

* en from a logic-level source, 1 ns edge
ven en_source 0 pwl(0 0 {rise} 0 {rise + 1n} {vdd})
ren en_source en 1k

* the whole IP, en from the bench
.include benches/lib/dut.spice
.include benches/lib/logic_whole.spice

* running copy of the bias chain and its load
vrun vddrun 0 {vdd}
xenablerun vddrun 0 vddrun enbrun vbprun vbpcrun vbnrun vbncrun isrc_gaterun startrun vdd_biasrun xo_enable
xrefrun vdd_biasrun 0 vbprun vbpcrun vbnrun vbncrun vmirrorrun vbnrun startrun xo_ref
xisrcrun vdd_biasrun vbprun vbpcrun xorun 0 vbnrun vbncrun vmirrorrun isrc_gaterun isrc_gaterun xo_isrc
xcorerun xirun xorun 0 xo_core
xcloadrun xirun xorun 0 xo_cload
.nodeset v(vbprun)={vdd-0.6} v(vbpcrun)={vdd-0.85} v(vbnrun)=0.68 v(vbncrun)=0.95

.probe i(xisrc,4) i(xisrcrun,4)

.control
save i(xisrc:out) i(xisrcrun:out)
tran 10n 30u 0 20n
let restarted = i(xisrc:out)
let running = i(xisrcrun:out)
wrdata powerdown.txt restarted running

alterparam ramp=1
reset
save i(xisrc:out) i(xisrcrun:out)
tran 10n 40u 0 20n
let restarted = i(xisrc:out)
let running = i(xisrcrun:out)
wrdata ramp.txt restarted running
.endc
.end

xo_ref start-up on a slow supply ramp

* The figure is taken against a second reference that runs at the same corner
* and supply from t = 0: its operating point is started with .nodeset at the
* running state, and it is never ramped. A reference that stays dead therefore
* reads near 100%, and its own final value is never the target.

* ramped copy, every node at 0 before the ramp
vramp vdd 0 pwl(0 0 1m {vdd})
xref vdd 0 vbp vbpc vbn vbnc vmirror vbn vdd xo_ref
xisrc vdd vbp vbpc xo 0 vbn vbnc vmirror isrc_gate isrc_gate xo_isrc
xcore xi xo 0 xo_core

* running copy
vrun vddrun 0 {vdd}
xrefrun vddrun 0 vbprun vbpcrun vbnrun vbncrun vmirrorrun vbnrun vddrun xo_ref
xisrcrun vddrun vbprun vbpcrun xorun 0 vbnrun vbncrun vmirrorrun isrc_gaterun isrc_gaterun xo_isrc
xcorerun xirun xorun 0 xo_core
.nodeset v(vbprun)={vdd-0.6} v(vbpcrun)={vdd-0.85} v(vbnrun)=0.68 v(vbncrun)=0.95

.probe i(xisrc,4) i(xisrcrun,4)

.control
save i(xisrc:out) i(xisrcrun:out)
tran 0.2u 1.04m 0 1u
let ramped = i(xisrc:out)
let running = i(xisrcrun:out)
wrdata refstart.txt ramped running
.endc
.end

xo_slicer and xo_ready_run, the slicer's drain after EN falls and from a set enable flop

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/board.spice

.param vcore=0.52 amp=0.2 phase=0 running=1

vsup vsup 0 {vdd}
vdrive drive 0 {vdd}

* pin source, as in the slicer bench: the core's DC level through 50 ohm, with
* the load capacitor and the core's gate on XI
vsig sig 0 dc {vcore} sin({vcore} {amp} 16meg)
rsig sig xi 50
vxo xo 0 {vcore}
xcload xi xo 0 xo_cload
cgate xi 0 0.4p

* the slicer on a metered supply of its own
vslicer vdd vdd_slicer 0
xslicer vdd_slicer 0 xi clk_raw slicer_on slicer_run xo_slicer

* en and amp_ok from the chip's logic
ven en_in 0 pwl(0 {vdd*running} {250n+phase-50p} {vdd*running} {250n+phase+50p} 0)
xen en_in 0 0 drive drive en sky130_fd_sc_hd__buf_2
xamp drive 0 0 drive drive amp_ok sky130_fd_sc_hd__buf_2

.include benches/lib/logic_running.spice
xreadyload ready 0 0 drive drive ready_load sky130_fd_sc_hd__inv_1

* flop presets
.include benches/lib/ready_presets.spice

* EN falls at 8 phases of the 16 MHz clock, then the input rests with EN low.
* ngspice forgets a save list on reset, so it is given after each one. Steps of
* 50 ps move the pulse widths by under 10 ps against 20 ps.
.control
set appendwrite
let step = 0
while step < 8
  let shift = 62.5e-9 * step / 8
  alterparam phase = $&shift
  reset
  save v(clk) v(clk_raw) v(en) v(ready) v(slicer_on) v(xi) i(vslicer)
  tran 50p 1.5u 0 50p
  wrdata drain_phases.txt v(clk) v(clk_raw) v(en) v(ready) v(slicer_on) v(xi) i(vslicer)
  let step = step + 1
end

unset appendwrite
alterparam running = 0
alterparam amp = 0
reset
save v(clk) v(clk_raw) v(en) v(ready) v(slicer_on) v(xi) i(vslicer)
tran 200p 10u 0 200p
wrdata drain_rest.txt v(clk) v(clk_raw) v(en) v(ready) v(slicer_on) v(xi) i(vslicer)
.endc
.end

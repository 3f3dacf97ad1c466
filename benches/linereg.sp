linereg: quiescent core current at 1.62 V, then 1.98 V, from a transient start
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/dut.spice
.include benches/lib/logic_running.spice
.include benches/lib/board.spice
.include benches/lib/crystal.spice

* the blocks that a configuration of one drawn block does not list
.include cells/xo_enable.spice
.include cells/xo_ref.spice
.include cells/xo_core.spice
.include cells/xo_cload.spice
.include cells/xo_slicer.spice
.include cells/xo_detect.spice

xc0 xi xo xtal_c0
.probe i(xisrc,4)

* ramp to 1.62 V in 10 us, step to 1.98 V at 40 us with a 1 us edge
vsup vsup 0 dc 1.62 pwl(0 0 10u 1.62 40u 1.62 41u 1.98 70u 1.98)
* EN tied to VDD, as the port table allows
vtie_en en vdd 0

.control
* running point at 1.62 V, apart from the transient
op
let iop = -i(xisrc:out)
echo "$&iop" > running.txt

tran 10n 70u uic
let icore = -i(xisrc:out)
wrdata core.dat icore
.endc
.end

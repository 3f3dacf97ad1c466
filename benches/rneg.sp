rneg: negative resistance between the crystal pins at 16 MHz, motional branch removed

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/board.spice
.include benches/lib/crystal.spice
.include benches/lib/dut.spice
.include benches/lib/logic_running.spice
* EN tied to VDD, as the port table allows
vtie_en en vdd 0

* the blocks that a configuration of one drawn block does not list
.include cells/xo_enable.spice
.include cells/xo_ref.spice
.include cells/xo_isrc.spice
.include cells/xo_cload.spice
.include cells/xo_slicer.spice
.include cells/xo_detect.spice

.include benches/lib/rneg_fixture.spice

* core current, into port 4 (out) of the source
* ngspice drops a .probe that names the port, so it is given by number.
.probe i(xisrc,4)

.control
op
let core_ua = abs(i(xisrc:out)) * 1e6
print core_ua

ac lin 1 16meg 16meg
let rneg_ohm = -real(v(xi) - v(xo))
print rneg_ohm
.endc
.end

ripple: core current under 50 mV of 2 MHz on the supply
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/dut.spice
.include benches/lib/logic_running.spice
* EN tied to VDD, as the port table allows
vtie_en en vdd 0
.include benches/lib/board.spice
.include benches/lib/crystal.spice
xc0 xi xo xtal_c0
.probe i(xisrc,4)

* With the source extracted, the trapezoidal rule rings in the core current at
* half the step rate (100 MHz at 5 ns, 500 MHz at 1 ns), which the figure
* would read as ripple, while the 2 MHz term stays the same. Gear does not ring.
.options method=gear

* ramp to vdd in 10 us, ripple from 40 us
vramp vmid 0 dc {vdd} pwl(0 0 10u {vdd})
vripple vsup vmid sin(0 50m 2meg 40u)

.control
op
let iop = -i(xisrc:out)
echo "$&iop" > running.txt

tran 5n 50u uic
let icore = -i(xisrc:out)
wrdata core.dat icore
.endc
.end

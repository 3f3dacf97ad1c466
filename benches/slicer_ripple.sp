xo_slicer alone, duty cycle under 50 mV of 2 MHz supply ripple

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/board.spice

.param vcore=0.52 amp=0.2

* supply with 50 mV of 2 MHz ripple, through the board's resistance
vdc vmid 0 {vdd}
vripple vsup vmid sin(0 50m 2meg)

* pin source, as in the slicer bench
vsig sig 0 dc {vcore} sin({vcore} {amp} 16meg)
rsig sig xi 50
vxo xo 0 {vcore}
xcload xi xo 0 xo_cload
cgate xi 0 0.4p

xslicer vdd 0 xi clk vdd vdd xo_slicer

* The coupling node settles within 2 us (rf cc is 1 us), and 2 MHz is 8
* cycles of 16 MHz, so the duty cycle is read over the 24 clock periods from
* cycle 32, three whole periods of the ripple.
.control
save v(xi) v(clk) i(vripple)
tran 20p 3.6u 0 20p
wrdata ripple_200mv.txt v(xi) v(clk) i(vripple)
.endc
.end

xo_slicer alone, duty cycle against input amplitude

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/board.spice

.param vcore=0.52 amp=0.2

vsup vsup 0 {vdd}

* pin source
* XI carries its load capacitor, the pad strays and the core's gate (0.4 pF at 250 uA, tt),
* sits at the core's DC level in steady oscillation, and is driven through 50 ohm, which
* lowers the amplitude by 0.5%. XO rests at the same level.
vsig sig 0 dc {vcore} sin({vcore} {amp} 16meg)
rsig sig xi 50
vxo xo 0 {vcore}
xcload xi xo 0 xo_cload
cgate xi 0 0.4p

xslicer vdd 0 xi clk vdd vdd xo_slicer

* The coupling node settles from the start of the sine with rf cc (1 us), so the last
* 20 of 32 cycles read the duty cycle within 0.15% of its settled value.
.control
save v(xi) v(clk) i(vsup)
tran 20p 2u 0 20p
wrdata slicer_200mv.txt v(xi) v(clk) i(vsup)
alterparam amp=0.5
reset
tran 20p 2u 0 20p
wrdata slicer_500mv.txt v(xi) v(clk) i(vsup)
alterparam amp=1.0
reset
tran 20p 2u 0 20p
wrdata slicer_1000mv.txt v(xi) v(clk) i(vsup)
.endc
.end

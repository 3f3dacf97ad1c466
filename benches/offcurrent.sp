offcurrent: supply current of the IP held off by EN, powered up with EN low

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/board.spice
.include benches/lib/crystal.spice

* The supply ramps from 0 with EN low, as a chip that powers up with the IP
* off. An operating point at full supply left a flop of the logic at its
* metastable balance, where a noiseless transient keeps it and its crowbar
* current for ever; a ramp settles every latch one way or the other.
vsup vsup 0 pwl(0 0 10u {vdd})
xc0 xi xo xtal_c0
xmotional xi xo xtal_motional vc0=0

* en low from a logic-level source
ven en_source 0 0
ren en_source en 1k

* the whole IP, en from the bench
.include benches/lib/dut.spice
.include benches/lib/logic_whole.spice

.control
tran 100n 70u
let supply = -i(vsup)
wrdata offcurrent.txt supply
.endc
.end

xtalring: crystal ringing with the load capacitors and board strays alone

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/board.spice
.include benches/lib/crystal.spice

vsup vsup 0 {vdd}
rclk clk 0 1meg
xcload xi xo 0 xo_cload
xc0 xi xo xtal_c0
xxtal xi xo xtal_motional vc0=1

* dc paths for the pins, which only capacitors reach; 1 nS reads as 0.0002 ohm
rdc_xi xi 0 1g
rdc_xo xo 0 1g

* load capacitance seen by the motional branch
* The .ac source drives the pins with the motional branch in place, so its
* admittance, computed from the branch's own element values, is subtracted.
iac xo xi dc 0 ac 1

.option method=trap
.save i(v.xxtal.vpre) v(xi) v(xo)

.control
ac lin 1 16meg 16meg
let rm = @r.xxtal.rm[resistance]
let lm = @l.xxtal.lm[inductance]
let cm = @c.xxtal.cm[capacitance]
let w = 2 * pi * 16e6
let ym = 1 / (rm + j(w * lm) + 1 / j(w * cm))
let yload = 1 / (v(xi) - v(xo)) - ym
let cload_pf = imag(yload) / w * 1e12
let fload_hz = 1 / (2 * pi * sqrt(lm * cm * cload_pf * 1e-12 / (cm + cload_pf * 1e-12)))
print cload_pf fload_hz
wrdata xtalring_reference.txt fload_hz rm lm
destroy all

* freq options
* The trapezoidal rule slows the ring by (w h)^2 / 12, 34 ppm at 200 ps, which
* freq removes over its own steps, and so does the post script here.
option trtol=1
tran 200p 19u 0
wrdata xtalring_freqopt.txt i(v.xxtal.vpre)
destroy all

* growth options
option trtol=7
tran 45p 19u 0 45p
wrdata xtalring_growthopt.txt i(v.xxtal.vpre)
.endc
.end

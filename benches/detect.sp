xo_detect alone, amplitude thresholds under supply ripple

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/board.spice

.param vcore=0.52 enable_start=0

* supply with 50 mV of 2 MHz ripple, through the board's resistance
vdc vmid 0 {vdd}
vripple vsup vmid sin(0 50m 2meg)

* no slicer here, so the clock load of the board is held low
vclk clk 0 0

* bias from the reference, with the detector's current read on its own
xref vdd 0 vbp vbpc vbn vbnc vmirror vbn vdd xo_ref
vmeter vdd vdd_detect 0
vprobe xi xi_detect 0
xdetect vdd_detect 0 xi_detect vbn vbnc en amp_ok xo_detect

* next stage: the logic's input buffer and its wire
xload amp_ok 0 0 vdd vdd amp_ok_buffered sky130_fd_sc_hd__buf_2
cw_amp_ok amp_ok 0 20f

* enable from a kit buffer, low for the first 1 us
venable enable_in 0 pwl(0 {enable_start * vdd} 1u {enable_start * vdd} 1.001u {vdd})
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* pin source
* As in the slicer bench: XI carries its load capacitor, the pad strays and
* the core's gate, sits at the core's DC level and is driven through 50 ohm.
* The 16 MHz amplitude is 0 until 14 us, steps to 0.2 V, below every falling
* threshold, rises to 0.45 V at 34 us, and falls to 0.15 V from 36 to 66 us.
* That is under 1 mV a cycle, while the detector follows a falling amplitude
* at about 0.25 V/us, so the reading lags by a few mV at most. Each threshold
* is XI's amplitude about its mean, interpolated between the cycles around the
* moment amp_ok crosses vdd/2.
vamplitude amplitude 0 pwl(0 0 14u 0 14.1u 0.2 34u 0.45 36u 0.45 66u 0.15 68u 0.15)
bsignal signal 0 v = {vcore} + v(amplitude) * sin(2 * pi * 16e6 * time)
rsignal signal xi 50
vxo xo 0 {vcore}
xcload xi xo 0 xo_cload
cgate xi 0 0.4p
iprobe 0 xi dc 0 ac 1

.control
* input admittance at 16 MHz, detector enabled at its operating point
alterparam enable_start = 1
reset
op
ac lin 1 16meg 16meg
let admittance = i(vprobe) / v(xi)
let input_pf = imag(admittance) / (2 * pi * 16e6) * 1e12
let input_us = real(admittance) * 1e6
print input_pf input_us
destroy all

* ramp run, from en low
alterparam enable_start = 0
reset
save v(xi) v(amp_ok) i(vmeter)
tran 0.5n 68u 0 0.5n
wrdata detect.txt v(xi) v(amp_ok) i(vmeter)
.endc
.end

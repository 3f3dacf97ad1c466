xo_isrc regulation loop gain, opened at the cascode's gate

* The loop is cut between the amplifier's output and the gate of xmk. A 1 GH
* choke keeps the DC path closed, so that the operating point is the running
* one, and a 1 F capacitor carries the test signal onto the gate above a few
* mHz. The gate load that the cut removed is a replica of the cascode and its
* copy, drain held at XO's voltage, on the amplifier's output. The copy must
* be in it: xmk's source follows its gate, which hides most of its gate
* capacitance from the amplifier, and a replica whose source followed the real
* mid would take the test signal back through cgs into the amplifier's output.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/xo_isrc.spice
.include benches/lib/board.spice
.include benches/lib/crystal.spice
.include benches/lib/logic_running.spice

vsup vsup 0 {vdd}
* EN tied to VDD, as the port table allows
vtie_en en vdd 0
xref vdd 0 vbp vbpc vbn vbnc vmirror vbn vdd xo_ref
xisrc vdd vbp vbpc xo 0 vbn vbnc vmirror amplifier gate xo_isrc
xcore xi xo 0 xo_core
xcload xi xo 0 xo_cload
xslicer vdd 0 xi clk_raw slicer_on slicer_run xo_slicer
xdetect vdd 0 xi vbn vbnc en amp_ok xo_detect
xc0 xi xo xtal_c0

lcut amplifier gate 1g
ccut gate drive 1
vtest drive 0 dc 0 ac 1

* replica load of the cascode
edrain load_drain 0 xo 0 1
xmkload load_drain amplifier load_mid vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=25 ad=120.64 as=120.64 pd=39.54 ps=39.54
xmcload load_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=25 ad=150.8 as=150.8 pd=47.54 ps=47.54

.control
save v(amplifier) v(gate) v(xisrc.mid) v(vmirror)
ac dec 40 1 10g
let loop = -v(amplifier) / v(gate)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

* unity gain, then the phase there
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf
let unity_gain_mhz = ugf_hz / 1e6
let loop_gain_db = loop_db[0]
let amplifier = v(amplifier) / (v(vmirror) - v(xisrc.mid))
let amplifier_gain_db = db(amplifier[0])
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "loop_gain_db = $&loop_gain_db"
echo "amplifier_gain_db = $&amplifier_gain_db"
.endc
.end

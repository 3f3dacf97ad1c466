.subckt xo_slicer vdd vss in clk on run

* on powers the slicer. run low with on high drains it: the slicer keeps running
* until the clock gate has closed on a falling edge, while its input is parked.

* coupling capacitor, 1.0 pF
* bottom plate (c1) on the pin, where the load capacitors swamp its plate parasitic;
* with rf the high-pass corner is 160 kHz
xcc a in sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias resistor, 4 x 251 kohm
xrf1 r rf1 vss sky130_fd_pr__res_high_po w=0.35 l=275
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=275
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=275
xrf4 rf3 a vss sky130_fd_pr__res_high_po w=0.35 l=275

* replica, input tied to output
* its output is the trip point of the first inverter, which rf places under the input sine.
* The lvt PMOS keeps the trip point out of deep subthreshold at ss, -40 C, 1.62 V
* (0.8 uA there against 30 nA with pfet_01v8). Two 1/2 devices each side give 2/2:
* 7 uA at tt, and the area holds the replica-to-inverter offset to about 0.5% of duty at 0.2 V.
xnr1 r r vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnr2 r r vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpr1 r r hr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpr2 r r hr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* first inverter, a copy of the replica placed beside it
xn11 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn12 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp11 b a hb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp12 b a hb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* power switches
* one header each for the replica and the first inverter, alike, so the trip point
* still matches; standard vt, because an lvt pair leaked 4.4 uA at fs_hot while
* off; 6/0.15 drops a few mV at the replica's 7 uA
xhr hr onb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xhb hb onb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
* holds b, and so clk, low while off
xnoff b onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnon onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpon onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42

* park
* While draining (on high, run low) the first inverter's input is pulled weakly
* toward the slicer's own output, about 0.5 uA either way. A resting or stopped
* crystal then sets the slicer ringing slowly through rf and the coupling node,
* so a falling edge comes within about a us even if the clock rests low, and it
* closes the clock gate. Into the 1 pF coupling node the pull moves a running
* crystal's crossing by under 20 mV in half a period, a few percent of the last
* pulse's width.
xprunb runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
xnrunb runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* The switch on run sits next to the input, so that while the slicer runs the
* input sees only its off drain. With it further out, the long devices' channel
* charge was switched onto the input every half cycle and moved the duty cycle
* by 3 points at ss_cold. Those switches are 2 um long, because at 0.15 um their
* leakage at fs_hot offset the input by about 8 mV through rf. Only the devices
* on the static on and onb are long, and those on the direction are small.
xpk1 park1 onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpk2 park2 onb park1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpk3 park3 direction park2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpk4 a run park3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* nmos 0.42/30 in all, within a factor of two of the pmos current
xnk4 a runb park4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnk3 park4 direction park5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnk2 park5 on park6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnk1 park6 on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* the park's direction, clk inverted with hysteresis
* Without hysteresis the loop through the park has one slow pole, at the input,
* and settled with the inverters half on (26 uA at tt) instead of ringing.
xps1 schmitt_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xps2 direction clk schmitt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xps3 schmitt_p direction vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xns2 direction clk schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xns1 schmitt_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xns3 schmitt_n direction vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* second inverter
* small, so the first inverter stays fast at ss_cold; b is rail to rail by then
xn2 c b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp2 c b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output buffer
* the PMOS is three times wider, to match the rising and falling edges on the
* logic's clock pins; standard vt, because the lvt device leaked 3.3 uA at fs_hot
* while the slicer was off and its output low
xn3 clk c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp3 clk c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* estimated wire loads, until drawn
cw_in in vss 10f
cw_a a vss 5f
cw_clk clk vss 5f
cw_on on vss 2f
cw_run run vss 2f
.ends xo_slicer

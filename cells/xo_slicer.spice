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
* still matches; 6/0.35 drops a few mV at the replica's 7 uA
xhr hr onb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xhb hb onb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
* holds b, and so clk, low while off
xnoff b onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnon onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpon onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.42 pd=2.42

* park
* While draining, about 0.5 uA lifts the first inverter's input through rf, so a
* resting or stopped crystal still gives one falling edge within a few us. Into the
* 1 pF coupling node it moves the input by under 20 mV in half a period, so the last
* pulse before the gate closes keeps all but a few percent of its width.
xpk1 park1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpk2 a onb park1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* second inverter
* small, so the first inverter stays fast at ss_cold; b is rail to rail by then
xn2 c b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp2 c b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output buffer
* the PMOS is three times wider, to match the rising and falling edges on the clock load
xn3 clk c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp3 clk c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58

* estimated wire loads, until drawn
cw_in in vss 10f
cw_a a vss 5f
cw_clk clk vss 5f
cw_on on vss 2f
cw_run run vss 2f
.ends xo_slicer

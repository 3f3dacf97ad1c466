.subckt xo_slicer vdd vss in clk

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
xpr1 r r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpr2 r r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* first inverter, a copy of the replica placed beside it
xn11 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn12 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp11 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp12 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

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
.ends xo_slicer

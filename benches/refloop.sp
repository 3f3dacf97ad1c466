xo_ref positive-feedback loop gain, opened at the gate of m2

* The loop is cut between vbn and gate2, the port that xo_ref gives the gate
* of m2 and that xo16m ties to vbn. A 1 GH choke keeps the DC path closed, so
* that the operating point is the running one, and a 1 F capacitor carries the
* test signal onto gate2 above a few mHz. A replica of m2 on vbn, with drain
* and source held at m2's own, keeps the gate load that the cut removed.

vsup vdd 0 {vdd}
xref vdd 0 vbp vbpc vbn vbnc vmirror gate2 vdd xo_ref
xisrc vdd vbp vbpc xo 0 vbn vbnc vmirror isrc_gate isrc_gate xo_isrc
xcore xi xo 0 xo_core

lcut vbn gate2 1g
ccut gate2 drive 1
vtest drive 0 dc 0 ac 1

* replica load of m2
ed2 d2 0 xref.n2 0 1
es2 s2 0 xref.ns 0 1
xm2load d2 vbn s2 0 sky130_fd_pr__nfet_01v8 w=117 l=0.5 nf=18 ad=18.85 as=18.85 pd=12.3 ps=12.3

.control
save v(vbn) v(gate2)
ac dec 20 1 10g
let gain = mag(v(vbn) / v(gate2))
let peak = vecmax(gain)
let dc_gain = gain[0]
echo "loop_gain = $&peak"
echo "loop_gain_dc = $&dc_gain"
.endc
.end

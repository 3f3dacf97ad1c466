.subckt xo_isrc vdd vbp vbpc out vss vbn vbnc vmirror
xloop vdd vbp vbpc out vss vbn vbnc vmirror gate gate xo_isrc_open
.ends xo_isrc

* the source with the amplifier's output on a port of its own, so that the
* regulation loop can be opened at the cascode's gate; xo_isrc ties them
.subckt xo_isrc_open vdd vbp vbpc out vss vbn vbnc vmirror amplifier gate

* copy and cascode, 25 units of the reference's 40/1 against its 2 (12.5 x)
* the amplifier holds the copy's vsd at the reference unit's own, and the
* cascode keeps gm/id 18 at ss_cold within the 0.5 pF budget of XO
xmc mid copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=25 ad=150.8 as=150.8 pd=47.54 ps=47.54
xmk out gate mid vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=25 ad=150.8 as=150.8 pd=47.54 ps=47.54

* copy gate filter
* vbp follows vdd only to about 1% at 2 MHz, so the copy's gate takes it
* through about 100 kohm and holds vdd through its own 8 pF and the mim. The
* resistor is drawn over an n-well at vdd, so that its plate capacitance
* goes to vdd too. It costs about 0.15 us of start-up at ss_cold.
xrfilter vbp copy_gate vdd sky130_fd_pr__res_high_po w=0.35 l=100
xcfilter copy_gate vdd sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* regulation amplifier
* Folded cascode that holds mid at vmirror, the drain of the reference's own
* mirror unit, by driving the cascode's gate. Its inputs sit near vdd and its
* output near vdd - 0.9 V, which a simple differential pair cannot span.
* Every device runs at the density of the reference's unit of its type, so the
* folds sit at the reference's mirror vsd and the nmos mirror at m1's vds.
* The gate of xmk is the dominant pole, so no compensation capacitor is needed.

* input pair, 1.7 uA each at tt; 10/1 keeps the offset near 1.5 mV (1 sigma)
xnref fold_ref vmirror tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=6.16 ps=6.16
xnfb fold_fb mid tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=6.16 ps=6.16

* tail, 0.4 of a core unit on vbn, cascoded on vbnc: 3.4 uA at tt
xnt tail_low vbn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
xntc tail vbnc tail_low vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78

* folding sources, half a mirror unit on vbp: 5 uA, so each cascode keeps
* 1.6 uA even while the whole tail slews through its side
xpref fold_ref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpfb fold_fb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos cascodes on vbpc, 0.3 of a unit for 3.3 uA
xpcref diode vbpc fold_ref vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcfb amplifier vbpc fold_fb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nmos cascode mirror, 0.3 of a core unit for 3.3 uA, cascodes on vbnc
xnmref mirror_ref diode vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.5 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xnmfb mirror_fb diode vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.5 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xncref diode vbnc mirror_ref vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.5 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xncfb amplifier vbnc mirror_fb vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.5 ad=0.5655 as=0.5655 pd=4.48 ps=4.48

* gate clamp
* While XO overshoots to vdd at start-up, mid follows it and the amplifier
* drives the gate to 0. This follower holds the gate near vbnc - vt instead,
* which shortens the recovery by about 0.4 us at ss_cold. In operation it
* carries at most 20 pA (ss_hot).
xnclamp vdd vbnc amplifier vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads, until drawn; the lines' own loads are in xo_ref
cw_mid mid vdd 10f
cw_copy_gate copy_gate vss 10f
cw_amplifier amplifier vss 10f
cw_fold_ref fold_ref vss 5f
cw_fold_fb fold_fb vss 5f
cw_diode diode vss 5f
.ends xo_isrc_open

* The amplifier's output and the cascode's gate are ports of their own, so that
* the regulation loop can be opened between them; the level above ties them.
.subckt xo_isrc vdd vbp vbpc out vss vbn vbnc vmirror amplifier gate

* copy and cascode, 25 units of the reference's 40/1 against its 2 (12.5 x)
* the amplifier holds the copy's vsd at the reference unit's own
xmc mid copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=25 ad=150.8 as=150.8 pd=47.54 ps=47.54
* 25 fingers of 32 um: drawn at 40 um, the drain contacts' coupling into the
* high-impedance gate put XO 26 fF over its 0.5 pF budget at ss_hot
xmk out gate mid vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=25 ad=120.64 as=120.64 pd=39.54 ps=39.54

* copy gate filter
* vbp follows vdd only to about 1% at 2 MHz, so the copy's gate takes it
* through about 100 kohm and holds vdd through its own 8 pF and the mim. The
* resistor is drawn over an n-well at vdd, so that its plate capacitance
* goes to vdd too. It costs about 0.15 us of start-up at ss_cold.
* It is drawn as 5 strips of 20 um in series, written out here because each
* strip's heads add about 1 kohm.
xrfilter1 vbp filter1 vdd sky130_fd_pr__res_high_po w=0.35 l=20
xrfilter2 filter1 filter2 vdd sky130_fd_pr__res_high_po w=0.35 l=20
xrfilter3 filter2 filter3 vdd sky130_fd_pr__res_high_po w=0.35 l=20
xrfilter4 filter3 filter4 vdd sky130_fd_pr__res_high_po w=0.35 l=20
xrfilter5 filter4 copy_gate vdd sky130_fd_pr__res_high_po w=0.35 l=20
xcfilter copy_gate vdd sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* regulation amplifier
* Folded cascode that holds mid at vmirror, the drain of the reference's own
* mirror unit, by driving the cascode's gate. Its inputs sit near vdd and its
* output near vdd - 0.9 V, which a simple differential pair cannot span.
* Every device runs at the density of the reference's unit of its type, so the
* folds sit at the reference's mirror vsd and the nmos mirror at m1's vds.
* The gate of xmk is the dominant pole, so no compensation capacitor is needed.

* input pair, 1.7 uA each at tt; 10/1 keeps the offset near 1.5 mV (1 sigma)
* common centroid, xnref's fingers outside with a drain strip each
xnref fold_ref vmirror tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
xnfb fold_fb mid tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail, 0.4 of a core unit on vbn, cascoded on vbnc: 3.4 uA at tt
xnt tail_low vbn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
xntc tail vbnc tail_low vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78

* folding sources, half a mirror unit on vbp: 5 uA, so each cascode keeps
* 1.6 uA even while the whole tail slews through its side; two fingers each
* in common centroid
xpref fold_ref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58
xpfb fold_fb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos cascodes on vbpc, 0.3 of a unit for 3.3 uA
xpcref diode vbpc fold_ref vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcfb amplifier vbpc fold_fb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nmos cascode mirror, 0.3 of a core unit for 3.3 uA, cascodes on vbnc; the
* mirror pair in two fingers each, in common centroid
xnmref mirror_ref diode vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.5 nf=2 ad=0.5655 as=0.28275 pd=5.06 ps=2.53
xnmfb mirror_fb diode vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.5 nf=2 ad=0.28275 as=0.28275 pd=2.53 ps=2.53
xncref diode vbnc mirror_ref vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.5 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xncfb amplifier vbnc mirror_fb vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.5 ad=0.5655 as=0.5655 pd=4.48 ps=4.48

* gate clamp
* While XO overshoots to vdd at start-up, mid follows it and the amplifier
* drives the gate to 0. This follower holds the gate near vbnc - vt instead,
* which shortens the recovery by about 0.4 us at ss_cold. In operation it
* carries at most 20 pA (ss_hot).
xnclamp vdd vbnc amplifier vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends xo_isrc

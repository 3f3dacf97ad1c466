.subckt xo_ref vdd vss vbp vbpc vbn vbnc vmirror gate2 start

* gate2 is the gate of m2 on a port of its own, so that the loop can be opened
* there on the drawn cell; the level above ties it to vbn

* pmos mirror, unit 40/1 at 10 uA: gm/id 14 at tt, 17 at ss_cold
* the same unit and cascode as the copies in xo_isrc
xmp1 vmirror vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2 ad=23.2 as=23.2 pd=41.16 ps=41.16
xmp3 vbnc vbpc vmirror vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2 ad=23.2 as=23.2 pd=41.16 ps=41.16
xmp2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2 ad=23.2 as=23.2 pd=41.16 ps=41.16
xmp4 d2 vbpc p2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2 ad=23.2 as=23.2 pd=41.16 ps=41.16

* nmos pair, core units of 6.5/0.5: m1 of 2, m2 of 18
* m2 also carries the level-shift current of xmp6, an eighth of the branch,
* so 18 units hold it at an eighth of m1's density (K = 8)
xm1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.5 nf=2 ad=3.77 as=3.77 pd=7.66 ps=7.66
xm2 n2 gate2 ns vss sky130_fd_pr__nfet_01v8 w=117 l=0.5 nf=18 ad=18.85 as=18.85 pd=12.3 ps=12.3
xmn3 vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=13 l=0.5 nf=2 ad=3.77 as=3.77 pd=7.66 ps=7.66
xmn4 vbpc vbnc n2 vss sky130_fd_pr__nfet_01v8 w=13 l=0.5 nf=2 ad=3.77 as=3.77 pd=7.66 ps=7.66

* resistors
* rs, rcn and rcp are series strips of one unit, 1.41 by 4.03 um, as drawn, so
* their ratios hold with the heads included. rx keeps the narrow 0.35 um strip,
* 4.15 um long, because at 1.41 um it would take four times the strips.

* rs: 3 units, set for 20 uA in m1's branch at tt (22.7 uA in m2)
xrs1 ns rs1 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrs3 rs2 vss vss sky130_fd_pr__res_high_po_1p41 l=4.03

* cascode bias from the branch currents
* each line sits one i*r drop beyond the drain of its diode side's cascode, so
* the cascodes come up with the current and no bias branch has a zero state of
* its own.
* rcn of 13 units, 4.33 rs, gives m1 about 0.26 V and m2 about 0.18 V of vds at
* tt. m2 runs in weak inversion, so it is held at least 4 kT/q plus 60 mV above
* its source at every corner rather than above bsim's vdsat.
xrcn1 vbnc rcn1 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcn2 rcn1 rcn2 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcn3 rcn2 rcn3 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcn4 rcn3 rcn4 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcn5 rcn4 rcn5 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcn6 rcn5 rcn6 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcn7 rcn6 rcn7 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcn8 rcn7 rcn8 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcn9 rcn8 rcn9 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcn10 rcn9 rcn10 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcn11 rcn10 rcn11 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcn12 rcn11 rcn12 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcn13 rcn12 vbn vss sky130_fd_pr__res_high_po_1p41 l=4.03

* rcp of 2 units; at fs, 125 C the lvt cascode xmp4 keeps only vsg less
* the rcp drop, so rcp is short and rx carries the rest of the level shift
xrcp1 d2 rcp1 vss sky130_fd_pr__res_high_po_1p41 l=4.03
xrcp2 rcp1 vbpc vss sky130_fd_pr__res_high_po_1p41 l=4.03

* level-shifted diode connection
* The mirror gate vbp sits xmp6's current times rx above the drain of xmp4,
* so the two devices share vsg(xmp2) plus that drop rather than vsg(xmp2) alone.
* Without it the lvt threshold of 0.2 V at ff_hot left xmp4 in triode. Both
* drops are poly resistors carrying currents set by rs, so they track.
* xmp6 is a quarter unit, an eighth of the branch, uncascoded: its vsd is
* vsg(xmp2), which holds with vdd.
xmp6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* rx: 14 narrow units
xrx1 vbp rx1 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx2 rx1 rx2 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx3 rx2 rx3 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx4 rx3 rx4 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx5 rx4 rx5 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx6 rx5 rx6 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx7 rx6 rx7 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx8 rx7 rx8 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx9 rx8 rx9 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx10 rx9 rx10 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx11 rx10 rx11 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx12 rx11 rx12 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx13 rx12 rx13 vss sky130_fd_pr__res_high_po_0p35 l=4.15
xrx14 rx13 d2 vss sky130_fd_pr__res_high_po_0p35 l=4.15

* start-up
* vbpc - vbnc is near vdd while the loops are dead and below 0.35 V once they
* run, so this follower lifts the nmos lines only until the current flows.
* lvt, because with the standard device the reference starts only near 1.55 V
* at ss_cold. Each finger is 6.5/1, the height of the nmos row: against 4/1
* it brings the core current into 10% about 0.3 us sooner after EN rises at
* ss_cold. The drains take start, which xo_enable holds at vdd while EN is
* high and at vss while it is low, because power-down holds vbpc at vdd and
* vbnc at vss, where a follower on vdd would conduct hard. A series switch
* would take the follower's headroom in operation, where both carry only
* leakage.
xms1 start vbpc vbnc vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1 ad=1.885 as=0.9425 pd=13.58 ps=6.79
xms2 start vbpc vbnc vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1 ad=1.885 as=0.9425 pd=13.58 ps=6.79
.ends xo_ref

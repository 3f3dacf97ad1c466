.subckt xo_ref vdd vss vbp vbpc vbn vbnc vmirror
xloop vdd vss vbp vbpc vbn vbn vbnc vmirror xo_ref_open
.ends xo_ref

* the reference with the gate of m2 on a port of its own, so that the loop
* can be opened there; xo_ref ties it back to vbn
.subckt xo_ref_open vdd vss vbp vbpc vbn gate2 vbnc vmirror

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

* rs, set for 20 uA in m1's branch at tt (22.7 uA in m2)
xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=14.5

* cascode bias from the branch currents
* each line sits one i*r drop beyond the drain of its diode side's cascode, so
* the cascodes come up with the current and no bias branch has a zero state of
* its own.
* rcn of 4.7 rs on the nmos side gives m1 about 0.27 V and m2 about
* 0.18 V of vds at tt. m2 runs in weak inversion, so it is held at least 4 kT/q
* plus 60 mV above its source at every corner rather than above bsim's vdsat.
xrcn vbnc vbn vss sky130_fd_pr__res_high_po w=1.41 l=68
xrcp d2 vbpc vss sky130_fd_pr__res_high_po w=1.41 l=19

* level-shifted diode connection
* The mirror gate vbp sits xmp6's current times rx above the drain of xmp4,
* so the two devices share vsg(xmp2) plus that drop rather than vsg(xmp2) alone.
* Without it the lvt threshold of 0.2 V at ff_hot left xmp4 in triode. Both
* drops are poly resistors carrying currents set by rs, so they track.
* xmp6 is a quarter unit, an eighth of the branch, uncascoded: its vsd is
* vsg(xmp2), which holds with vdd.
xmp6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrx vbp d2 vss sky130_fd_pr__res_high_po w=0.35 l=50

* start-up
* vbpc - vbnc is near vdd while the loops are dead and below 0.35 V once they
* run, so this follower lifts the nmos lines only until the current flows.
* lvt, because with the standard device the reference starts only near 1.55 V
* at ss_cold; it leaks about 15 nA into vbnc at ff_hot
xms vdd vbpc vbnc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* estimated wire loads, until drawn
cw_vbp vbp vss 50f
cw_vbpc vbpc vss 50f
cw_vbn vbn vss 20f
cw_vbnc vbnc vss 20f
cw_vmirror vmirror vss 5f
cw_p2 p2 vss 5f
cw_d2 d2 vss 5f
cw_n1 n1 vss 5f
cw_n2 n2 vss 10f
cw_ns ns vss 5f
.ends xo_ref_open

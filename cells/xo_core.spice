.subckt xo_core xi xo vss

* core device
* 25 core units of 6.5/0.5 at 10 uA each, the density of the reference's M1,
* so gm_core = 12.5 gm1 (4.5 mS at 250 uA, tt); L = 0.5 keeps the gate under 0.6 pF
* junctions: 13 strips of 6.5 x 0.29 um on each side, perimeters with the gate edge
xm1 xo xi vss vss sky130_fd_pr__nfet_01v8 w=162.5 l=0.5 nf=25 ad=24.5 as=24.5 pd=176.5 ps=176.5

* gate bias
* 160 kohm at tt costs about 4 ohm of negative resistance and puts the bias loop pole near 0.5 us
xrb xo xi vss sky130_fd_pr__res_high_po w=0.35 l=160
.ends xo_core

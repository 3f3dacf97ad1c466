.subckt xo_cload xi xo vss

* load capacitors
* 18 pF each at 2 fF/um2, top plate (c0) on the pin
xc_xi xi vss sky130_fd_pr__cap_mim_m3_1 w=94.7 l=94.7
xc_xo xo vss sky130_fd_pr__cap_mim_m3_1 w=94.7 l=94.7

* estimated wire loads, until drawn
cw_xi xi vss 30f
cw_xo xo vss 30f
.ends xo_cload

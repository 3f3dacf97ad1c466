.subckt xo_isrc vdd vbp vbpc out

* copy and cascode, 25 units of the reference's 40/1 against its 2 (12.5 x)
xmc mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=25 ad=150.8 as=150.8 pd=47.54 ps=47.54
xmk out vbpc mid vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=25 ad=150.8 as=150.8 pd=47.54 ps=47.54

* line decoupling, to vdd only, so that the gate drive holds under supply ripple
* 1 pF each, top plate on the line; more holds the pmos lines up with vdd on a
* fast supply ramp (5 pF on vbp delays start-up at ss_cold past 17 us)
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* estimated wire load, until drawn; the lines' own loads are in xo_ref
cw_mid mid vdd 10f
.ends xo_isrc

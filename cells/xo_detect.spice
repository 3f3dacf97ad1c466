.subckt xo_detect vdd vss xi vbn vbnc en amp_ok

* enable, inverted here
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* pmos bias line
* Every branch fed from vbn has a switch on en as well, so the block draws
* only leakage while en is low even where vbn still runs.
* w/l of 1/4 on vbn, about 0.4 uA at tt
xnb bias_cascode vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnbc bias_switch vbnc bias_cascode vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnbs pbias en bias_switch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 4/1 diode, the unit of every pmos source below
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpbs pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* threshold stack
* The offset between the replica's gate and the input's bias is a tap of the
* lvt diode's vgs, which falls with temperature about as fast as the
* follower's rectified shift grows, so both thresholds hold within about
* 30 mV over the corners. The ladder takes under half of the stack's 1 uA;
* with more, top becomes an i r drop and the thresholds spread.
* 2.5 units, about 1 uA at tt
xpl top pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xd2 top top mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* standard vt below, to lift the followers' sources clear of their sinks
xd1 mid mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtoff top enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ladder, 40 strips of 37.5 um (about 1.4 Mohm)
* rise at 14/40 of the diode's vgs, fall at 9/35 once the hysteresis switch
* shorts the five strips below the replica's tap
xrl1 top ladder1 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl2 ladder1 ladder2 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl3 ladder2 ladder3 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl4 ladder3 ladder4 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl5 ladder4 ladder5 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl6 ladder5 replica vss sky130_fd_pr__res_high_po w=0.35 l=37.5

xrl7 replica ladder7 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl8 ladder7 ladder8 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl9 ladder8 ladder9 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl10 ladder9 ladder10 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl11 ladder10 lower vss sky130_fd_pr__res_high_po w=0.35 l=37.5

xrl12 lower ladder12 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl13 ladder12 ladder13 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl14 ladder13 ladder14 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl15 ladder14 ladder15 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl16 ladder15 ladder16 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl17 ladder16 ladder17 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl18 ladder17 ladder18 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl19 ladder18 ladder19 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl20 ladder19 bias vss sky130_fd_pr__res_high_po w=0.35 l=37.5

xrl21 bias ladder21 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl22 ladder21 ladder22 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl23 ladder22 ladder23 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl24 ladder23 ladder24 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl25 ladder24 ladder25 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl26 ladder25 ladder26 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl27 ladder26 ladder27 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl28 ladder27 ladder28 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl29 ladder28 ladder29 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl30 ladder29 ladder30 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl31 ladder30 ladder31 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl32 ladder31 ladder32 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl33 ladder32 ladder33 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl34 ladder33 ladder34 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl35 ladder34 ladder35 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl36 ladder35 ladder36 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl37 ladder36 ladder37 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl38 ladder37 ladder38 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl39 ladder38 ladder39 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
xrl40 ladder39 mid vss sky130_fd_pr__res_high_po w=0.35 l=37.5

* hysteresis switch
* a transmission gate, because the replica's tap sits near 1.2 V
xns replica amp_ok lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xps replica okb lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* input bias and coupling
* 0.5 pF holds the bias tap against the pin's signal through rg
xcb bias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 0.4 pF, ten times the follower's side, so the gate sees 92% of XI and XI
* sees mostly the follower's side in series; bottom plate (c1) on the pin
xcc g xi sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 500 kohm, high-pass corner near 0.8 MHz
xrg1 bias rg vss sky130_fd_pr__res_high_po w=0.35 l=275
xrg2 rg g vss sky130_fd_pr__res_high_po w=0.35 l=275

* peak follower and its replica at rest
* lvt 10/1 in weak inversion, where the rectified shift is largest and
* least sensitive to the process; 10 um2 each for about 5 mV of offset
xfk vdd g hold vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xfr vdd replica rest vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* sinks of about 0.25 uA each; with 1 pF on hold the held peak droops 15 mV
* a cycle and falls 0.25 V/us once the amplitude drops
xsks hold en hold_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsk hold_sink vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsrs rest en rest_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsr rest_sink vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhoff hold enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xroff rest enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* comparator
* A pmos pair, because hold and rest start from 0 V and sit at 0.4 to 0.8 V.
* The output is on hold's side, which needs no mirror to move, so a rest
* above hold sends out1 high at once while the mirror is still charging.
xpch out1 hold tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpcr mirror rest tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xncd mirror mirror mirror_source vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnco out1 mirror mirror_source vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* out1 is held high while en is low; this switch breaks the path from it
* back through the pair into the mirror
xnms mirror_source en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* a quarter unit, about 0.1 uA: slow enough to ignore hold's 16 MHz droop
xpt tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1off out1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* gain stage, out2 high while the amplitude is above the threshold
xn2 out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp2 out2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* schmitt trigger on out2
* out2 crosses the gate's trip slowly, and 50 mV of supply ripple moved
* that trip enough to give a second edge 7 ns after the first in one
* mismatch sample; the trigger's own hysteresis is several tenths of a volt
xstp1 st_p out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstp2 sharp_bar out2 st_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstp3 st_p sharp_bar vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstn1 st_n out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstn2 sharp_bar out2 st_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstn3 st_n sharp_bar vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpsi sharp sharp_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnsi sharp sharp_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* start blanking
* The mirror's gate is left at vdd by the off state, and for about 0.1 us
* after en rises it pulls out1 low. ready holds amp_ok low until a quarter
* unit has charged 0.14 pF of gate to the trigger's threshold, 2 to 3 us at tt.
xprd ready pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcrd vss ready vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnrd ready enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* l=1 limits the crowbar current while ready ramps
xrtp1 rt_p ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrtp2 ready_bar ready rt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrtp3 rt_p ready_bar vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrtn1 rt_n ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrtn2 ready_bar ready rt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrtn3 rt_n ready_bar vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpr2 ready_fast ready_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnr2 ready_fast ready_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output gate
xpa1 okb sharp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa2 okb ready_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna1 okb sharp nand_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna2 nand_mid ready_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpo amp_ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xno amp_ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* estimated wire loads, until drawn
cw_xi xi vss 5f
cw_g g vss 2f
cw_hold hold vss 5f
cw_rest rest vss 5f
cw_replica replica vss 5f
cw_amp_ok amp_ok vss 5f
.ends xo_detect

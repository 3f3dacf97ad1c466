.subckt xo_enable vdd vss en enb vbp vbpc vbn vbnc gate start vdd_bias

* en inverter
* 1/2 at l = 0.15 drives 50 fF of gates on enb with edges near 0.5 ns at ss_cold
xninv enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinv enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up supply
* start feeds the drains of xo_ref's start-up follower and rests at vss in
* power-down. At l = 0.15 the pfet leaked 1.5 uA at ff_hot; at 8/0.5 it drops
* at most 4 mV while the reference restarts at ss_cold.
xpstart start enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnstart start enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias supply header
* vdd_bias feeds xo_ref and xo_isrc alone, so the reference's mirror and the
* source's copy share one source rail and still match. Standard vt at 1200/0.5
* drops about 3 mV at ff_hot and leaks under 0.1 nA at fs_hot.
xphead1 vdd_bias enb vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=20 ad=95.7 as=95.7 pd=36.38 ps=36.38
xphead2 vdd_bias enb vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=20 ad=95.7 as=95.7 pd=36.38 ps=36.38

* power-down switches
* Standard devices at l = 0.5, so each leaks nanoamperes at ff_hot into lines
* that carry 20 uA. They only hold lines whose currents have stopped, and
* 1/0.5 slews the cascode gate of xo_isrc to vdd in under 0.5 us.
* vbp and vbpc are joined through rx and rcp, vbn and vbnc through rcn, so
* each pair goes to one rail.
* The pull-ups stay on vdd rather than vdd_bias, so every pmos gate of the bias
* blocks sits above its floating source in power-down and the rail's leakage
* falls with the rail.
xpvbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpvbpc vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgate gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnvbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnvbnc vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, until drawn
cw_en en vss 5f
cw_enb enb vss 10f
cw_vbp vbp vss 5f
cw_vbpc vbpc vss 5f
cw_vbn vbn vss 5f
cw_vbnc vbnc vss 5f
cw_gate gate vss 5f
cw_start start vss 5f
cw_vdd_bias vdd_bias vss 20f
.ends xo_enable

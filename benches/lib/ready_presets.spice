* storage nodes of the synchroniser, READY and enable flops of xready, for a bench
* that starts with the logic running. A flop's master and slave hold a 1 as low,
* high, high, low. running = 1 holds a 1 in every flop (READY high, gate open);
* running = 0 holds a 0 in the synchroniser and the READY flop, which a low EN or
* amp_ok clears anyway. The enable flop has no reset and holds a 1 either way,
* as one that powered up set would.
.ic v(xready.xsync_0.a_543_47#)={vdd*(1-running)} v(xready.xsync_0.a_761_289#)={vdd*running}
+ v(xready.xsync_0.a_1108_47#)={vdd*running} v(xready.xsync_0.a_1283_21#)={vdd*(1-running)}
.ic v(xready.xsync_1.a_543_47#)={vdd*(1-running)} v(xready.xsync_1.a_761_289#)={vdd*running}
+ v(xready.xsync_1.a_1108_47#)={vdd*running} v(xready.xsync_1.a_1283_21#)={vdd*(1-running)}
.ic v(xready.xready.a_543_47#)={vdd*(1-running)} v(xready.xready.a_761_289#)={vdd*running}
+ v(xready.xready.a_1108_47#)={vdd*running} v(xready.xready.a_1283_21#)={vdd*(1-running)}
.ic v(xready.xgate_on.a_466_413#)=0 v(xready.xgate_on.a_634_159#)={vdd}
+ v(xready.xgate_on.a_891_413#)={vdd} v(xready.xgate_on.a_1059_315#)=0

# xo_ref: start-up stack under the headroom row at ss_hot and fs_hot

## Design that fails

The start-up follower of xo_ref as two fingers of 6.5/1 um, each taking vdd through an lvt switch of 6.5/0.5 on en, with the switch on the drain side. The bias_headroom row asks every transistor of xo_ref and xo_isrc for at least 50 mV of VDS beyond the larger of VDS,sat and 4 kT/q.

## What the runs showed

`signoff sim signoff/xo16m.toml headroom --corner C --samples 0 -j 2` on commit 675762e, with xo_ref, xo_isrc and xo_core extracted, read 73.8 mV at tt, 60.6 mV at ss_cold and 98.4 mV at ff_hot, but 35.0 mV at ss_hot and 44.0 mV at fs_hot. The least devices at both hot corners are the two follower fingers, with 0.172 V across each at ss_hot against 4 kT/q of 137 mV. Every other device keeps at least 83.7 mV there.

## Cause

In operation the follower is off, and it and its switch carry only the follower's leakage. The node between them settles where the two leakages are equal, and the two devices share about 0.58 V at ss_hot, which is vdd less vbnc. The share depends on the two devices' subthreshold currents, so it moves with their length and their model bin rather than with any bias.

## Attempts

| Switch | Follower VDS at ss_hot | Switch VDS at ss_hot | Least margin at ss_hot |
|---|---|---|---|
| on the source side | | about 0 | negative (not simulated; a switch that carries no current has no VDS) |
| drain side, 6.5/0.5 | 0.172 V | 0.406 V | 35.0 mV |
| drain side, 6.5/0.45 | 0.406 V | 0.170 V | 33.0 mV |
| drain side, 6.5/0.4 | 0.408 V | 0.168 V | 31.0 mV |
| drain side, 6.5/0.35 | 0.410 V | 0.167 V | 29.3 mV |
| drain side, 6.5/0.15 | 0.494 V | 0.083 V | -54.5 mV |

The last five rows are `signoff sim signoff/xo16m.toml headroom --corner ss_hot --samples 0 -j 2 --schematic` on commit 675762e with the switch length changed in cells/xo_ref.spice. The share jumps between 0.45 and 0.5 um, where the kit's lvt model changes bin, so no switch length splits the 0.58 V evenly. Both devices need 0.187 V.

## Fix

The switches are gone. The follower's drains take a port of their own, start, which a CMOS inverter on enb in xo_enable holds at vdd while EN is high and at vss while it is low. Power-down then leaves the follower with no drain supply, and in operation its VDS is vdd less vbnc, as before EN existed. The inverter's pfet is 8/0.5. At 8/0.15 it leaked 1.5 uA into the off current at ff_hot, 3.44 uA against 1.96 uA (offcurrent at ff_hot on commit 85b49ed, and on the same commit with the length changed in cells/xo_enable.spice). At 8/0.5 it drops at most 4 mV while the reference restarts from power-down at ss_cold (the restart deck of the run below at ss_cold, with v(start) saved, in plain ngspice), and the startup and restart settle times at ss_cold differ from those at 8/0.15 by at most 3 ns.

`signoff sim signoff/xo16m.toml headroom startup refnodeset restart offcurrent --corner C --samples 0 -j 2` on commit 85b49ed, with xo_ref, xo_isrc and xo_core extracted, reads 73.81 mV of headroom at tt, 60.63 mV at ss_cold, 83.72 mV at ss_hot, 98.46 mV at ff_hot and 80.91 mV at fs_hot. The startup, reference_degenerate_states and restart rows hold at every corner, and the layout note of xo_ref gives their figures.

## Status

Fixed on commit 85b49ed. bias_headroom holds at every corner.

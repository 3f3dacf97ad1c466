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

## Status

Open. The switch stays at 6.5/0.5, and bias_headroom misses its 50 mV at ss_hot and fs_hot. A split that holds would need the switch to leak several times more than the follower at every corner, for example a switch wider than the follower on a diffusion of its own. Such a balance of two leakages would still move with the corner, so the row's reading of two devices that carry only leakage needs a decision of its own.

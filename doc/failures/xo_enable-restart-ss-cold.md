# xo_enable: restart after the supply ramp at ss_cold

## Design that missed the aim

The start-up follower of xo_ref as two fingers of 4/1 um, each in series with an lvt switch of 4/0.5 on en. The restart rows read the core current error 10 us after EN rises, at most 10%, and the aim is to be inside 10% by 7 us, which keeps 3 us of margin.

## What the runs showed

`signoff sim signoff/xo16m.toml restart --corner ss_cold --samples 0 --schematic` on the first cut entered the band 6.81 us after EN rose from power-down and 7.31 us after EN rose at the end of the 10 us ramp. Every other corner entered within 3.2 us. Both rows were met, with errors under 0.05%.

## Cause

Power-down leaves vbp and vbpc at vdd. When EN rises, the follower lifts vbnc to about vbpc less one lvt threshold, and vbn settles near 0.58 V at ss_cold, where M2 conducts only a few microamperes. That current pulls vbp down against the gates of the mirror, the amplifier's folding sources and the copy's gate behind its 100 kohm filter, which takes about 4 us. Then XO overshoots to vdd while XI charges through Rb from its power-down level, which takes another 2 to 2.5 us. XI starts at 0 after the ramp and at 0.13 V from a settled power-down, which is why the ramp case is slower.

## Attempts

| Follower fingers | From power-down | After the ramp | Netlist |
|---|---|---|---|
| 2 of 4/1 | 6.81 us | 7.31 us | schematic |
| 2 of 6.5/1 | 6.49 us | 6.97 us | schematic |
| 2 of 6.5/0.5 | 6.58 us | 7.07 us | schematic |
| 2 of 6.5/1 | 6.69 us | 7.54 us | xo_ref, xo_isrc, xo_core extracted |

Each row is the settle time of one `signoff sim signoff/xo16m.toml restart --corner ss_cold --samples 0 -j 2` run, counted from EN's rise. The schematic rows add `--schematic`, with the follower changed in cells/xo_ref.spice, and the last row is commit 675762e. The shorter follower gave nothing, because the follower is not what limits the current. 6.5 um is the height of the NMOS row, the most that the layout takes without moving the tracks.

## Status

The fingers are 6.5/1. Both restart rows are met at every corner, and the locked startup bench at ss_cold now enters its band at 16.29 us, extracted, on commit 675762e, against 16.47 us in the run of the failure note on the start-up margin with the blocks extracted. With the blocks extracted the restart after the ramp at ss_cold misses the 7 us aim by 0.54 us, which leaves 2.46 us of margin to the row. The remaining time lies in the copy's gate filter and in Rb, which belong to xo_isrc and xo_core.

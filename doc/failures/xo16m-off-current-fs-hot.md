# xo16m: off current at fs_hot

## What the runs showed

`signoff sim signoff/xo16m.toml offcurrent --corner C --samples 0 -j 2` on commit 675762e, with xo_ref, xo_isrc and xo_core extracted, read 0.00137 uA at tt, 0.0000674 uA at ss_cold, 0.0668 uA at ss_hot, 1.966 uA at ff_hot and 5.334 uA at fs_hot. The off_current row (at most 5 uA) fails at fs_hot.

## Cause

An operating point of the same deck at fs_hot on the schematics (`signoff sim ... --schematic`, then the run's deck with the device currents printed) gave 5.305 uA in all. Of that, 4.853 uA flows through xo_isrc's copy and cascode, whose gates are both at vdd, into the core, and 0.449 uA through xo_ref's xmp1 and xmp3 into vbnc, which xo_enable holds at vss. The start-up switches leak 0.27 nA each and the en inverter 10 pA. At ff_hot the same stack in xo_isrc leaks only 1.722 uA. At fs and 125 C its lvt PMOS leaks almost three times as much as at ff and 125 C, although the supply is 1.62 V rather than 1.98 V, so ff_hot is not the binding corner.

## Attempts

None within xo_enable and xo_ref. The copy and cascode gates already sit at vdd, and no rail of xo_enable can cut the path through the copy, the cascode and the core. xmp1 and xmp3 leak through the same kind of stack, because vbnc must go to vss with vbn.

## Status

Open. The row is not eased. Meeting it needs a change in xo_isrc, for example a switch in series with the copy's source. The same fix would take most of the 1.7 to 2 uA at ff_hot.

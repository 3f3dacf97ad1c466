# xo16m: off current at fs_hot

## What the runs showed

`signoff sim signoff/xo16m.toml offcurrent --corner C --samples 0 -j 2` on commit 675762e, with xo_ref, xo_isrc and xo_core extracted, read 0.00137 uA at tt, 0.0000674 uA at ss_cold, 0.0668 uA at ss_hot, 1.966 uA at ff_hot and 5.334 uA at fs_hot. The off_current row (at most 5 uA) fails at fs_hot.

## Cause

An operating point of the same deck at fs_hot on the schematics (`signoff sim ... --schematic`, then the run's deck with the device currents printed) gave 5.305 uA in all. Of that, 4.853 uA flows through xo_isrc's copy and cascode, whose gates are both at vdd, into the core, and 0.449 uA through xo_ref's xmp1 and xmp3 into vbnc, which xo_enable holds at vss. The start-up switches leak 0.27 nA each and the en inverter 10 pA. At ff_hot the same stack in xo_isrc leaks only 1.722 uA. At fs and 125 C its lvt PMOS leaks almost three times as much as at ff and 125 C, although the supply is 1.62 V rather than 1.98 V, so ff_hot is not the binding corner.

## Attempts

Within xo_enable and xo_ref alone there is none. The copy and cascode gates already sit at vdd, and no rail of xo_enable can cut the path through the copy, the cascode and the core. xmp1 and xmp3 leak through the same kind of stack, because vbnc must go to vss with vbn.

The start port that replaced xo_ref's start-up switches (commit 85b49ed) leaves the figure as it was: 5.333 uA at fs_hot and 1.963 uA at ff_hot, extracted. Its pfet was first drawn at 8/0.15, which leaked 1.5 uA more at ff_hot, and is 8/0.5.

**Attempt 1, standard-vt headers in xo_isrc and xo_ref (schematic only, not adopted).** A pfet_01v8 header of 1200/0.5 (two instances of 600 um in 20 fingers) in series with the copy's source, its gate pulled to vdd by a 0.42/4 pfet and to vss by a 1/0.5 nfet on vbnc, so that it turns on as soon as the start-up follower lifts vbnc. A header of 205/0.5 with its gate at vss feeds the sources of xmp1, xmp2 and xmp6, sized for the same drop at the reference's 42.7 uA as the copy's at 250 uA, so the copy still mirrors xmp1. One device of 100/0.5 reads 95 ohm with 5 mV across it at tt and leaks 9 pA with its gate at vdd at fs_hot, where the copy alone leaks 14.5 uA (plain ngspice, one operating point). Each figure below is `signoff sim signoff/xo16m.toml BENCH --corner C --samples 0 -j 2 --schematic` on commit facc152, without and with the headers in cells/xo_isrc.spice and cells/xo_ref.spice.

| Row | Corner | Without | With the headers | Limit |
|---|---|---|---|---|
| off_current | fs_hot | 5.304 uA | 0.451 uA | at most 5 |
| off_current | ff_hot | 1.956 uA | 0.166 uA | at most 5 |
| off_current_typical | tt | 0.00131 uA | 0.00015 uA | at most 0.1 |
| neg_resistance | tt | 594.11 ohm | 593.85 ohm | at least 300 |
| neg_resistance | ss_cold | 475.45 ohm | 475.24 ohm | at least 300 |
| supply_regulation | tt | 0.643% | 0.651% | at most 1.5 |
| supply_regulation | ss_cold | 0.781% | 0.786% | at most 1.5 |
| source_rout | ss_cold | 26.63 MOhm | 25.40 MOhm | at least 1 (stretch) |
| supply_ripple | tt | 0.346% | 0.466% | at most 1 (stretch) |
| supply_ripple | ss_cold | 0.473% | 0.847% | at most 1 (stretch) |
| bias_headroom | tt | 73.81 mV | -688.6 mV | at least 50 |
| bias_headroom | fs_hot | 81.21 mV | -715.6 mV | at least 50 |

The core current moves by at most 0.11% at the four corners run (250.51 to 250.32 uA at tt, 309.18 to 308.86 uA at fs_hot), so the matched headers keep the source's strength. The headers fail bias_headroom by construction: a switch that is fully on has a few mV across it, and the row reads every transistor of xo_ref and xo_isrc. Every other device keeps at least 81.9 mV at fs_hot. The ripple rises because the copy's gate filter holds the copy's gate to vdd at 2 MHz while its source moves with the header's resistance.

## Status

Open. The row is not eased. A header meets the off current with a margin of ten, but it cannot stand inside xo_ref or xo_isrc under bias_headroom. The next attempt puts the two headers in xo_enable, which powers down the bias chain, and feeds xo_isrc's and xo_ref's vdd ports from them, so the copy, the amplifier and the reference float down together in power-down. That moves xo_isrc's supply port off VDD at the level above, which changes its instance line in cells/xo16m.spice and benches/lib/dut.spice.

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

**Attempt 2, one standard-vt header in xo_enable (extracted, not adopted).** A pfet_01v8 header of 1200/0.5 (two instances of 600 um in 20 fingers) in xo_enable, its gate on enb, feeds a new rail vdd_bias, and xo_ref's and xo_isrc's vdd ports take vdd_bias at the top level and in every deck that holds xo_enable. The reference's mirror and the source's copy share that rail, so the copy still mirrors xmp1, and the drawn blocks do not change. The pull-ups on vbp, vbpc and the cascode's gate stay on VDD, and so does start. This is commit 1353341.

In operation the header carries 224 uA at ss_cold, 303 uA at tt, 372 uA at fs_hot and 439 uA at ff_hot, and drops 2.2 to 3.5 mV (the most at fs_hot). With EN low it leaks 79 pA at fs_hot and 38 pA at ff_hot. These come from operating points of the pincap and offcurrent decks of the runs below, rerun in plain ngspice.

In power-down the rail floats. The pull-ups hold vbp, vbpc and the cascode's gate at VDD, so current flows from those lines backwards through the lvt devices whose drains sit on them (xmp6, xmp2 and xmp4 through rx, the amplifier's folding sources) into vdd_bias. It leaves through the copy and the cascode into the core and through xmp1 and xmp3 into vbnc. The rail settles where the two currents meet, and there every PMOS gate of both blocks sits above its source, so the current out falls with the rail and the bias chain draws about what the three pull-ups pass. The p+ drains on the pulled-up lines are forward biased into the n-well at vdd_bias by VDD less the rail, at most 0.51 V at ss_cold, where the junctions carry picoamperes. No node of the two blocks goes below vss.

| Corner | vdd_bias, EN low | Bias chain, before | Bias chain, with the header |
|---|---|---|---|
| tt | 1.721 V | 0.00134 uA | 0.00022 uA |
| ss_cold | 1.106 V | 0.000057 uA | 0.000043 uA |
| fs_hot | 1.508 V | 5.332 uA | 0.758 uA |
| ff_hot | 1.875 V | 1.960 uA | 0.276 uA |

The bias chain is xo_enable, xo_ref and xo_isrc, read through a 0 V source in their supply in an operating point of each offcurrent run's deck below, rerun in plain ngspice.

When EN rises the header lifts vdd_bias to VDD within nanoseconds. The gate capacitance of the mirror, the copy and the folding sources, and the filter's MIM, couple that step into vbp and the copy's gate, whose pull-ups let go at the same moment. At ss_cold both reach 2.13 V, 0.51 V above VDD, about 20 ns after EN rises, which also forward biases the drains of xmp6 and xpvbp for a moment. They then fall back through the reference and the 100 kohm filter, so the core current enters its 10% band 1.1 us later than before at ss_cold (7.72 us against 6.65 us), past the 7 us aim of the restart note (doc/failures/xo_enable-restart-ss-cold.md). At the hot corners the rail rests only about 0.1 V below VDD, so the step there is small. These come from the restart run's deck at ss_cold, rerun in plain ngspice with vbp, the copy's gate and vdd_bias saved.

Each figure below is `signoff sim signoff/xo16m.toml BENCH --corner C --samples 0 -j 1 --out build/sim/NAME`, with xo_ref, xo_isrc and xo_core extracted, on commit 6ee946c (before) and commit 1353341 (with the header). Each cell gives before, then with the header.

| Row | Limit | tt | ss_cold | fs_hot | ff_hot |
|---|---|---|---|---|---|
| off_current (uA) | at most 5 | 0.0234, 16.56 | 0.00069, 2.253 | 13.53, 15.49 | 25.64, 6.546 |
| off_current_typical (uA) | at most 0.1 | 0.0234, 16.56 | | | |
| restart_powerdown (%) | at most 10 | 0.00056, 0.00058 | 0.0028, 0.0249 | 0.0012, 0.0020 | 0.0010, 0.0009 |
| restart_ramp (%) | at most 10 | 0.118, 0.478 | 0.0271, 0.0335 | 0.0024, 0.0132 | 0.106, 0.0144 |
| startup (%) | at most 10 | 0.0042, 0.0056 | 0.0215, 0.0228 | 0.0015, 0.0123 | 0.0013, 0.0078 |
| bias_headroom (mV) | at least 50 | 73.81, 73.79 | 60.63, 60.60 | 80.91, 80.91 | 98.46, 98.45 |
| neg_resistance (ohm) | at least 300 | 591.13, 591.11 | 469.95, 469.93 | 573.26, 573.21 | 725.48, 725.44 |
| supply_regulation (%) | at most 1.5 | 0.643, 0.646 | 0.788, 0.790 | 0.670, 0.675 | 0.607, 0.611 |
| supply_ripple (%, stretch) | at most 1 | 0.670, 0.672 | 0.947, 0.951 | 0.600, 0.605 | 0.467, 0.468 |
| source_rout (MOhm, stretch) | at least 1 | | 27.48, 27.48 | | |
| reference_degenerate_states (%) | at most 10 | 0.0476, 0.0476 | 0.0539, 0.0539 | 0.0068, 0.0068 | 0.0109, 0.0109 |
| source_gate_states (%) | at most 10 | 1.3e-9, 1.3e-9 | 1.7e-9, 1.7e-9 | 1.6e-9, 1.6e-9 | 2.9e-9, 2.9e-9 |
| pin_cap_xi (pF) | at most 0.8 | 0.5973, 0.5973 | 0.6022, 0.6022 | 0.6294, 0.6294 | 0.5998, 0.5998 |
| pin_cap_xo (pF) | at most 0.5 | 0.4239, 0.4240 | 0.4379, 0.4380 | 0.4412, 0.4414 | 0.4157, 0.4158 |

| Settle time after EN rises | tt | ss_cold | fs_hot | ff_hot |
|---|---|---|---|---|
| from power-down, before | 2.44 us | 6.65 us | 1.68 us | 1.52 us |
| from power-down, with the header | 2.77 us | 7.72 us | 1.51 us | 1.63 us |
| after the ramp, before | 2.90 us | 7.45 us | 1.68 us | 1.52 us |
| after the ramp, with the header | 3.10 us | 7.82 us | 2.83 us | 1.39 us |

The rout, refnodeset and isrcnodeset decks hold no xo_enable and read the same. Every row but off_current and off_current_typical holds at the four corners. The off_current figures follow the state of xo_ready's gate_on flip-flop, which has no reset, in each run's operating point. With the header, the operating point at tt leaves that flip-flop between its states, with 6.9 uA through it. At ss_cold and fs_hot with the header, and at ff_hot before, it comes up set, so slicer_on is high with EN low and the slicer runs, because clk_raw already rests low and the falling edge that would clear gate_on never comes. Where the flip-flop comes up clear, the slicer's lvt devices still leak 7.8 uA at fs_hot with the slicer off (xp3 3.3 uA, xhr and xhb 2.2 uA each) of the 13.53 uA before, and 6.3 uA at ff_hot of the 6.55 uA with the header.

## Status

Met with attempt 2. The causes outside the bias chain were fixed in the slicer (doc/failures/xo_slicer-off-current.md): standard-vt headers and output pfet, and a park that makes a resting slicer ring until a falling edge clears gate_on. The offcurrent bench now powers the IP up with EN low from a 10 us supply ramp, because an operating point at full supply could leave a latch of the logic at its balance, where a noiseless transient keeps it. The header was then applied again as commit 1353341 holds it. `signoff sim signoff/xo16m.toml offcurrent --corner C --samples 0` on the working tree of dd4920f read 0.0024 uA at tt, 0.00075 uA at ss_cold, 0.035 uA at ss_hot and 1.41 uA at fs_hot, and the run before the ramp read 1.54 uA at ff_hot. The whole sign-off run gives the figures at every corner.

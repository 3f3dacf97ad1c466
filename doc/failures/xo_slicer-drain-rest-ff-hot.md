# xo_slicer: a resting slicer does not drain at ff_hot

## Finding

The drain bench's resting run holds XI at the core's DC level with EN and READY low and the enable flop preset set, so the slicer is on with its park active and only a falling edge of clk_raw can turn it off. At tt and ss_cold clk_raw falls within 40 ns and the slicer turns off. At ff_hot it never does. The drain bench at ff_hot (`signoff sim signoff/xo16m.toml drain --corner ff_hot --samples 0 -j 2` on commit 2ce4cf7, schematics) ends its 10 us resting run with slicer_on at 1.98 V, clk_raw between 1.83 and 1.98 V from 0.5 us on, and the slicer drawing 57.1 uA on average. A one-off plain ngspice run of the same deck at ff_hot with 20 ps steps (3 us, the slicer's inner nodes saved, not kept in the project) gave the same ring, 9.6 ns a cycle:

| Node | From 0.5 us to 3 us |
|---|---|
| xslicer.a | 0.903 to 0.907 V, the replica's trip point is 0.906 V |
| xslicer.b | 0.98 to 1.06 V |
| xslicer.c | 0.28 to 0.88 V |
| clk_raw | 1.83 to 1.98 V, never below VDD/2 |
| slicer_on | 1.98 V throughout |

The slicer rings at about 104 MHz with a few mV at its input, and clk_raw never crosses the logic's threshold, so the enable flop is not clocked, slicer_on stays high and the slicer draws 57 uA with EN low for as long as the supply lasts. The ring is the same with 20 ps and 200 ps steps, so it is not the bench's step. With EN falling under 0.2 V of XI the drain works at ff_hot as at the other corners, because the crystal's signal drives the slicer rail to rail.

## Cause

The park is fed back from c, the second inverter's output, and not from the output buffer. Around the slicer's own operating point the loop through a, b, c and the park's two stacks is a fast negative-feedback loop, and at ff_hot it settles into a small limit cycle instead of a relaxation between the rails. c then swings 0.28 to 0.88 V, below the output buffer's trip point, which its three-times-wider PMOS raises, so clk_raw only dips from VDD.

## Fix

The park's direction now comes from a Schmitt trigger on the slicer's output (commit dd4920f), so the loop through the park relaxes between the rails instead of settling or ringing about the trip point, and its switches next to the input are 2 um long. On that slicer the drain bench (`signoff sim signoff/xo16m.toml drain --corner C --samples 0 -j 4` on 3d80516, the ss_cold run read again by the post script of 42db918, which holds the clocks to rest low from the slicer's turn-off) gave:

| Corner | Shortest CLK pulse | Resting turn-off | Off current |
|---|---|---|---|
| tt | 45.74% | 0.035 us | 0.0032 uA |
| ss_cold | 47.28% | 0.015 us | 0.0024 uA |
| fs_hot | 47.05% | 0.042 us | 0.254 uA |
| ff_hot | 45.04% | 0.027 us | 0.883 uA |

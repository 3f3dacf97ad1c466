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

Open. The rows stand unchanged, and at ff_hot every row of the drain bench is not measured, because its post script stops at the resting run after printing the phases' figures (shortest CLK pulse 44.86%, the slicer's current 1 us after EN falls 0.829 uA). The park must make the slicer's output itself swing through the logic's threshold, for example by closing the park from clk_raw, by hysteresis in the path so that the ring is a relaxation between the rails, or by a slower park loop whose half cycle lets b and c reach the rails. The drain bench's resting run is the check.

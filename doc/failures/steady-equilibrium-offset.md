# Steady amplitude 3% above equilibrium, and CLK still settling in freq

The steady search settled on 1.721 mA of motional current at tt, while a long record of the whole circuit approaches about 1.67 mA. The freq figure read CLK while its delay behind the motional current was still moving, so CLK's frequency over the last 100 cycles differed from the oscillation's own by up to 16 ppm (ss_hot).

## Cause

The crystal model preset the motional capacitor's charge, which starts the motional current at zero, the phase where the pins sit at the top or bottom of their swing. With the pins at their quiescent level at t = 0, each pin then oscillated about a mean one amplitude away from its own, and the mean recovered through Rb with a time constant near 3 us. The same preset left the pins about 0.13 V above the mean that the core's rectification sets in steady oscillation. Both transients moved the core's gain and the slicer's crossing point for several microseconds.

The search read the envelope slope from 6 to 10 us, where this transient still added about 45 1/s: it read -30 1/s where the settled slope was -74 1/s. With the envelope relaxing at about 2700 1/s per unit of relative amplitude, that is 2.7% of amplitude. The 0.5% drift limit could not see it, because a 3% amplitude error drifts by only 0.05% over 100 cycles. In the freq run the slicer's crossing followed the recovering pin mean, and the delay from the motional current to CLK fell by 0.45 ns from cycle 100 to cycle 300.

## Fix

The crystal model now also presets a current in the motional inductor, so a run starts at the peak of the motional current, where the pins sit at their means. Every run after the first holds XI and XO through the operating point at the means that the run before measured over its last 100 cycles, and the slicer's coupling node starts at its replica's level with them. Every run lasts 300 cycles and is read over its last 100. A run counts only when its pins stayed within 10 mV of the held levels and its envelope rate is under 15 1/s, which is 1% of amplitude at the slowest relaxation that a current-limited core allows (Rm / 2 Lm, 1500 1/s). The drift limit is set the same way, 0.0094% over 100 cycles, and no figure is given when the relaxation rate measured between the search runs is slower than 1500 1/s. freq gives no figure unless CLK's frequency over the measured cycles agrees with the motional current's within 1 ppm.

## Runs

| Run | Motional current | Envelope rate, last 100 cycles | CLK against motional current |
|---|---|---|---|
| tt, capacitor preset 3421.5 V, quiescent pins (old search's final run) | 1.720 mA | -74 1/s | not read |
| tt, current preset 1.69 mA, quiescent pins | 1.688 mA | -34 1/s | -2.1 ppm (cycles 200 to 250) |
| tt, current preset 1.668 mA, pins held at 0.538 V | 1.668 mA | -1.2 1/s | +0.06 ppm |
| `signoff sim signoff/xo16m.toml steady --corner tt --samples 0`, new search | 1.6727 mA | -3.6 1/s | not read (steady) |
| `signoff sim signoff/xo16m.toml freq --corner ss_hot --samples 0`, new search | 1.6784 mA | -2.4 1/s | +0.11 ppm |

The first three rows are plain ngspice runs of the steady deck at tt, on the schematic as of the commit that gave m2 18 units. The last two are the new steady command on the same schematic. With CLK settled, freq reads -16.1 ppm at ss_hot, where the old command printed -1.8 ppm.

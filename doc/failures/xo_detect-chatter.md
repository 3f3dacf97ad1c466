# xo_detect: amp_ok chatters at its thresholds

## Design that failed

To match the hold node's filtering of supply ripple, the replica's source carried the same 1 pF as the hold node, and the hysteresis moved the replica's gate by switching a ladder tap.

## What the runs showed

At tt amp_ok rose and fell 16 times over about 1 us at each threshold, once a cycle of XI. The replica's source rises only at its sink's current over 1 pF, 0.25 V/us, so the hysteresis took about 0.3 us to act, while the hold node's droop of 15 mV a cycle crossed the replica's level every cycle and the comparator, with 0.5 uA of tail, followed it. With the hysteresis switch as a single NMOS at the replica's tap near 1.1 V, its gate drive was below its threshold and the hysteresis read 6 mV.

The runs were plain ngspice runs of the ramp deck on working copies of the cell, before commit 10d2053.

## Fix

The replica's source carries no capacitor of its own, so the hysteresis moves it within about 10 ns, and the ladder keeps its taps quiet instead (0.5 pF on the input's bias tap). The switch is a transmission gate. The comparator's tail is a quarter unit, about 0.1 uA, which averages the hold node's droop. The committed cell changes state exactly once at each threshold at every corner (in the detect bench a chattering amp_ok reads as a hysteresis of a few mV or less, the smallest drop in amplitude from a rise to the fall after it).

## Second finding

In one of the 12 mismatch samples at tt (sample 2 of `signoff sim signoff/xo16m.toml detect --corner tt --samples 12` on commit dbd0b9e) amp_ok rose at the rising threshold, fell 7 ns later and rose again 45 ns after that. The gain stage's output out2 crosses the output gate's trip slowly, and the 50 mV of ripple moves that trip. A Schmitt trigger now takes out2, and a second one takes the blanking node ready, which ramps just as slowly. The same sample then reads 337.8 and 266.0 mV with one edge at each threshold (plain ngspice on that sample's deck with the cell of commit adaf458).

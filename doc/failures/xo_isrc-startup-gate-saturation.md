# xo_isrc: start-up margin lost to the amplifier's saturation

## Finding

With the copy's gate filter in place, the core current entered 10% of its running value 16.99 us after the start of the 10 us ramp at ss_cold, 3.0 us before the 20 us of the startup row (plain ngspice on the startup deck that signoff wrote at ss_cold). The aim is at least 3 us of margin.

## Cause

Once the reference runs, the source charges XO faster than Rb lets XI follow, so XO overshoots to vdd and the copy's drain (mid) goes with it. The amplifier sees mid above vmirror and drives the cascode's gate to 0. When the core pulls XO down, mid follows it below vmirror and the current overshoots by up to 24% until the amplifier has slewed the gate back up by about 0.7 V with its tail current of 2.2 uA.

## Fix

An NMOS follower from vdd, gate on vbnc, holds the amplifier's output above about vbnc - VT (near 0.3 V at ss_cold). In operation it carries at most 20 pA (ss_hot), against the amplifier's 1.1 uA or more in each input. The core current now enters 10% at 16.53 us at ss_cold and 10.64 us at ss_hot (`signoff sim signoff/xo16m.toml startup` at each corner, settle_time_us). A 1000/0.5 cascode would halve the gate's capacitance and gave 16.49 us, but it raised the ripple figure to 1.01%.

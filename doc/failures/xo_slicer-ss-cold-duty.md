# Slicer duty cycle at ss_cold

The first cut of xo_slicer used one size for the replica and both inverters of the chain (nfet_01v8 1/2 against pfet_01v8_lvt 1/2) and an output buffer of nfet_01v8 1/0.15 against pfet_01v8_lvt 1/0.35. It held 49.4 to 49.7% at tt and 49.7 to 50.0% at ff_hot, but at ss_cold the clock came out at 46.6% for 0.2 V of input, which misses the slicer's 48% limit.

## Cause

At ss, -40 C and 1.62 V the replica and the first inverter carry 0.8 uA at the trip point, and the first inverter drove a second inverter of its own size. Its delay grew to about 10 ns, and its rising output lagged the falling one by 1.6 ns. The buffer's PMOS was the weaker side on the clock load and added 0.3 ns more to the rising edge. Both asymmetries shorten the high time.

## Fix

The second inverter was cut to 0.42/0.5 on both sides. Its trip point no longer needs to match the replica, because the first inverter's output is rail to rail at every corner by then. The replica and the first inverter were each made of two 1/2 devices in parallel, which doubles their current and keeps the gate area that holds their mutual offset down. The buffer's PMOS went to 3/0.35 to match its edges. The first inverter's delay at ss_cold fell to 3.3 ns with 0.3 ns between its edges.

## Runs

| Cut | Corner | 0.2 V | 0.5 V | 1.0 V |
|---|---|---|---|---|
| first | tt | 49.74% | 49.55% | 49.38% |
| first | ss_cold | 46.60% | 47.15% | 47.89% |
| first | ff_hot | 49.66% | 49.93% | 49.95% |
| second | tt | 49.93% | 50.06% | 50.14% |
| second | ss_cold | 49.43% | 49.39% | 49.43% |
| second | ff_hot | 49.57% | 49.91% | 50.03% |

`signoff sim signoff/xo16m.toml slicer --corner CORNER`, with benches/post/slicer_duty.py run by hand on the run folder.

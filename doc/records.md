# Long records of the model

Written by tools/records.py (`make records`) on commit 1e7bf3b, from `signoff sim signoff/records/model.toml BENCH --corner NAME --samples 0`. At each corner the model's parameters come from block simulations of that corner (xo_ref, xo_isrc and xo_core extracted, xo_cload and xo_slicer schematic), as the model bench takes them. Each record starts with the bias at its operating point and 0.5 nA of motional current, the crystal's thermal-noise level, and runs for 5 ms with the trapezoidal rule at a step of at most 100 ps. The frequency error is corrected for the bias of the steps taken. Pulling is the frequency change for both load capacitors scaled by 1% together, from two runs of 300 cycles at 40 ps.

| Corner | Rneg from growth (ohm) | CLK valid (us) | 90% time (us) | 99% time (us) | Final motional current (mA) | Record ends short by (%) | Settling time constant (us) | Drive level (uW) | Frequency error (ppm) | Pulling (ppm per %) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 589.8 | 746 | 1744 | 2596 | 1.684 | 0.0016 | 374 | 85.0 | -3.4 | -1.15 |
| ss_cold | 469.3 | 1056 | 2107 | 2932 | 1.461 | 0.0033 | 362 | 64.0 | -13.0 | -1.16 |
| ss_hot | 448.6 | 1065 | 2133 | 2986 | 1.710 | 0.0046 | 374 | 87.7 | -16.3 | -1.11 |
| ff_hot | 724.1 | 611 | 1572 | 2480 | 2.056 | 0.0018 | 399 | 126.8 | +5.8 | -1.18 |
| fs_hot | 573.2 | 823 | 1786 | 2649 | 1.893 | 0.0020 | 378 | 107.5 | -5.3 | -1.14 |

## CLK-valid time

At tt the record was run again at a step of at most 10 ps, kept from 150 us before to 250 us after the CLK-valid time of the 100 ps record. CLK is valid from 746.4 us there, against 746.4 us at 100 ps, a change of -6.2 ns.

The latest CLK-valid time is 1065 us, at ss_hot. With the 20 us that the startup row allows the bias and a margin of 80%, the chip's logic must ignore CLK for 2.0 ms after VDD is valid.

## Model against the transistors at tt

Both records start from 0.5 uA of motional current (1 V on the motional capacitor) with the bias at its operating point and run for 2 ms with the trapezoidal rule at a step of at most 0.6 ns and trtol=2. The transistor record is `make xrecord`'s run, read from its log, and doc/xrecord.md names its commit.

| Figure | Transistors | Model | Difference |
|---|---|---|---|
| Envelope growth rate (1/s) | 13387 | 13365 | -0.2% |
| Rneg from growth (ohm) | 590.1 | 589.3 | -0.1% |
| 90% time (us) | 1217 | 1225 | +0.7% |
| CLK valid (us) | 319 | 230 | -27.9% |
| Final motional current (mA) | 1.655 | 1.683 | +1.7% |
| Record ends short of its final amplitude by (%) | 1.08 | 1.18 | +0.1 % |
| Frequency error (ppm) | -1.7 | -2.8 | -1.1 ppm |

## Failures

None.

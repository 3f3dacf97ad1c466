# Long records of the model

Written by tools/records.py (`make records`) on commit c5d399b, from `signoff sim signoff/records/model.toml BENCH --corner NAME --samples 0`. At each corner the model's parameters come from block simulations of that corner (xo_ref, xo_isrc and xo_core extracted, xo_cload, xo_slicer, xo_enable and xo_detect schematic), as the model bench takes them. Each record starts with the bias at its operating point and 0.5 nA of motional current, the crystal's thermal-noise level, and runs for 5 ms with the trapezoidal rule at a step of at most 100 ps, with the logic xo_ready in ngspice through d_cosim (built by Verilator) and EN tied to VDD. The detector law's rising and falling thresholds come from the detector's own bench at the corner, and its time constants are those of the model's card. The slicer's clock is judged valid as before, and READY's margin is its time after that. The frequency error is corrected for the bias of the steps taken. Pulling is the frequency change for both load capacitors scaled by 1% together, from two runs of 300 cycles at 40 ps.

| Corner | Rneg from growth (ohm) | amp_ok rises (us) | Slicer's clock valid (us) | READY rises (us) | READY after the clock is valid (us) | 90% time (us) | 99% time (us) | Final motional current (mA) | Record ends short by (%) | Settling time constant (us) | Drive level (uW) | Frequency error (ppm) | Pulling (ppm per %) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 589.8 | 1226 | 1226 | 1290 | 64 | 1744 | 2595 | 1.683 | 0.0013 | 369 | 85.0 | -3.4 | -1.15 |
| ss_cold | 469.4 | 1688 | 1688 | 1752 | 64 | 2106 | 2926 | 1.460 | 0.0019 | 373 | 64.0 | -13.0 | -1.16 |
| ss_hot | 448.6 | 1637 | 1637 | 1701 | 64 | 2133 | 2987 | 1.710 | 0.0047 | 373 | 87.7 | -16.3 | -1.11 |
| ff_hot | 724.1 | 941 | 941 | 1005 | 64 | 1571 | 2476 | 2.055 | 0.0010 | 404 | 126.7 | +5.8 | -1.18 |
| fs_hot | 573.2 | 1241 | 1241 | 1305 | 64 | 1785 | 2644 | 1.892 | 0.0017 | 375 | 107.4 | -5.3 | -1.14 |

## READY

The latest READY is 1752 us after the start of the record, at ss_cold. At every corner READY rose after the slicer's clock was valid, and CLK had no pulse before READY, as the record's figures check.


## Model against the transistors at tt


## Failures

- tt, 10 ps: the command gave no figures ('clk_valid_us')
- model against transistors: no log /work/main/build/records/xo16m/spec/xrecord/tt/command.log

# Negative resistance under the larger PMOS mismatch

Written by tools/mismatch_bound.py (`make mismatch-bound`) on commit efffeab. The 12 rneg samples of `signoff sim signoff/xo16m.toml rneg --corner C --samples 12` were rerun with sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt at 13.89 mV um, the coefficient of the kit's libs.ref model cards, in place of the statistical library's 10.89 mV um, with the same seeds. Figures in ohm.

| Corner | Worst, statistical library | Worst, model-card coefficient | Largest change of a sample |
|---|---|---|---|
| tt | 558.7 | 556.3 | 4.6 |
| ss_cold | 434.0 | 428.1 | 5.9 |
| ss_hot | 427.7 | 424.1 | 3.6 |

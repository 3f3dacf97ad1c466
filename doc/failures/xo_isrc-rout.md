# xo_isrc: output resistance with 300 mV across it (stretch, met)

## Finding

The first cut (commit 55e8842) copied the reference's unit with a plain cascode pair, the copy and the cascode each 1000/1 on vbp and vbpc. `signoff sim signoff/xo16m.toml rout --corner ss_cold` gave 0.078 Mohm against the 1 Mohm goal.

## Cause

With 300 mV across the source at ss_cold, the copy sits at about 0.17 V of VSD and the cascode keeps about 0.13 V, just above VDS,sat. Both devices then have a gm/gds near 10 to 15, and the pair's output resistance, about gm_k ro_k ro_c, stays under 0.1 Mohm for any split of the 300 mV. Longer or wider devices would cost start-up time on vbp and capacitance on XO.

## Attempts

| Attempt | Circuit | rout at ss_cold | Run |
|---|---|---|---|
| first cut | plain pair, cascode gate on vbpc (copy VSD 0.172 V) | 0.078 Mohm | `signoff sim signoff/xo16m.toml rout --corner ss_cold` at commit 55e8842 |
| (a) | plain pair, cascode gate on an ideal source swept from 0.80 to 1.02 V below vdd in 20 mV steps | 0.084 Mohm at best, copy VSD 0.143 V | plain ngspice on a copy of the rout deck that signoff wrote at commit 55e8842, cells of that commit |
| (b) | pair of (a) with a folded-cascode amplifier that holds the copy's drain at the reference's mirror drain by driving the cascode's gate | 29.5 Mohm | `signoff sim signoff/xo16m.toml rout --corner ss_cold` at commit 66b9109 |

Attempt (a) is an upper bound for any plain pair of these sizes, because an ideal source sets the split. Its figure fell to 0.058 Mohm with the copy at 0.074 V and to 0.037 Mohm with the copy at 0.226 V. A plain pair cannot reach the goal, as the cause above predicts.

Attempt (b) is the design. The amplifier's DC gain of 53 to 56 dB multiplies the pair's output resistance. The same run at the other corners gave 7.4 Mohm (tt), 2.2 Mohm (ss_hot) and 0.64 Mohm (ff_hot); the goal is set at ss_cold alone.

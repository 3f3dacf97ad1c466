# xo_isrc: core current ripple under supply ripple (stretch, met)

## Finding

The ripple bench at tt gave 1.78% of peak-to-peak core current under 50 mV of 2 MHz on VDD, against the stretch limit of 1% (the whole `signoff run signoff/xo16m.toml` after the level shift went into xo_ref). The regulated source of commit af9bb29 gave 1.82% (`signoff sim signoff/xo16m.toml ripple --corner tt`).

## Cause

An .ac run from VDD to the core current (plain ngspice at tt, the whole circuit at its operating point) gives 38 uS at 2 MHz with the regulated source. Most of it is vbp failing to follow VDD: VDD - vbp is 0.93% of the ripple at 2 MHz, and the copy turns that into about 32 uS. vbp carries about 8 pF to VDD (the copy's gate and its MIM) and about 90 fF to ground, most of which is its estimated wire load of 50 fF, so the division leaves about 1% at frequencies where the reference no longer holds the line.

## Attempts

| Attempt | Circuit | ripple at tt | Run |
|---|---|---|---|
| 1 | first cut, 2 pF MIM on vbp in place of 1 pF | 2.01% | transient ripple run, first cut (recorded before the regulated source) |
| 2 | regulated source, 1 pF MIM on vbp | 1.82% | `signoff sim signoff/xo16m.toml ripple --corner tt` at commit af9bb29 |
| 3 | the copy's gate fed from vbp through res_high_po of w = 0.35 um, 1 pF MIM moved to the copy's gate, resistor body at vss | l = 20 um: 32.0 uS, l = 50 um: 24.4 uS, l = 100 um: 20.4 uS, l = 200 um: 18.8 uS | .ac at 2 MHz, plain ngspice, the whole circuit at tt |
| 4 | attempt 3 with the resistor over an n-well at vdd | l = 50 um: 1.15%, l = 70 um: 1.04%, l = 100 um: 0.91%, l = 200 um: 0.93% | plain ngspice on copies of the ripple deck that signoff wrote at tt, figures by benches/post/quiescent.py |
| 5 | attempt 4 at l = 100 um with a 1000/0.5 cascode | 1.01% | as attempt 4 |
| 6 | attempt 4 at l = 100 um, with the gate clamp of the start-up note | 0.92% | `signoff sim signoff/xo16m.toml ripple --corner tt` at commit 66b9109 |

Attempt 6 is the design. The copy's own gate holds it to VDD once about 100 kohm separates it from vbp, so the 1% of vbp is filtered with a time constant near 0.8 us. What is left is the copy's gate against ground: its wire load of 10 fF (an estimate) and its gate-drain capacitance to mid, which moves with the reference's mirror drain. The .ac figure at l = 100 um falls to 11.7 uS without that wire load, so the layout should keep the copy's gate short and the filter resistor beside the copy. Larger resistors gain nothing, and the shorter cascode of attempt 5 lets more of XO's voltage through at 2 MHz. The same run gave 1.39% at ss_cold, 0.75% at ss_hot and 0.63% at ff_hot; the goal is set at tt alone.

# xo16m

xo16m is a 16 MHz Pierce crystal oscillator that gives a SKY130 power-management chip its reference clock. A single nfet_01v8 drives the crystal between XI and XO, with its gate self-biased from its drain through a res_high_po resistor. Its 250 uA comes from a constant-gm beta-multiplier reference through a regulated wide-swing cascode PMOS current source, so the core's gm, and with it the negative resistance at the pins, tracks 1/R of a res_high_po resistor rather than the transistor corner. An AC-coupled slicer, biased from a replica of its own first inverter, turns the pin voltage into a rail-to-rail clock whose duty cycle does not depend on the core's DC level. The IP runs from 1.62 to 1.98 V and from -40 to 125 C on 1.8 V devices, and nothing is trimmed.

```
                     VDD
        +-------------+-----------------------------+
   +----+----+  vbp  +-+-------+              +-----+-----+
   | xo_ref  |------>| xo_isrc |              | xo_slicer |---> CLK
   | K=8, RS |------>| 25 : 2  |              +-----+-----+
   +----+----+ vbpc, +-+-------+                    | in
        |   vbn, vbnc, | out                        |
        |   vmirror    |                            |
        |          XO  o------- crystal ------------o  XI
        |              |                            |
        |        +-----+----------------------------+-----+
        |        | xo_core: nfet, drain XO, gate XI,      |
        |        |          Rb from XO to XI              |
        |        | xo_cload: 18 pF MIM on XO and on XI    |
        |        +----------------------+-----------------+
        +-------------------------------+ VSS
```

## Ports

| Port | Type | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and return |
| XI | analog | crystal pin, core gate, slicer input |
| XO | analog | crystal pin, core drain, current-source output |
| CLK | output | clock at the crystal frequency, VDD swing, for one sky130_fd_sc_hd__clkbuf_4 and 50 fF |

CLK is not valid until the crystal has built up, and the chip's logic must ignore it for 3 ms after VDD is valid. Until then the slicer's first inverter sits at its trip point, so supply ripple toggles CLK at the ripple frequency (20 full-swing edges in 10 us under 50 mV of 2 MHz at tt, on the schematic, in the run of the failure note on CLK before build-up). The 3 ms is an estimate, not a simulated record. The small-signal growth from the crystal's thermal noise (0.5 nA of motional current) to the steady 1.7 mA takes 15 time constants of 2 Lm / (Rneg - Rm), which is 1.6 ms at the lowest negative resistance of the run below (439 ohm, ss_hot, mismatch sample 9). The rest covers the slower growth near the final amplitude. A long record made with the behavioural model will replace this estimate.

## Blocks

| Block | Contents | Supply current at tt |
|---|---|---|
| xo_ref | beta multiplier with K = 8 (M1 of 2 core units, M2 of 18 carrying 1.14 times M1's current over RS of res_high_po), low-voltage cascodes biased by an I R drop in each main branch, a level-shifted diode connection on the PMOS mirror, and an lvt follower start-up that acts on both loops. Its lines vbp, vbpc, vbn and vbnc and its mirror drain vmirror are ports | 43 uA |
| xo_isrc | 25 units of the reference's 40/1 pfet_01v8_lvt mirror unit and its cascode. A folded-cascode amplifier holds the copy's drain at vmirror, the drain of the reference's own mirror unit, by driving the cascode's gate. The copy's gate takes vbp through 100 kohm of res_high_po, with a 1 pF MIM to VDD | 250 uA out, 10 uA in the amplifier |
| xo_core | nfet_01v8 of 25 core units of 6.5/0.5 um, and Rb of 160 kohm at tt | carries the source's current |
| xo_cload | two 18 pF cap_mim_m3_1, top plate on the pin | none |
| xo_slicer | 1 pF MIM coupling, replica-biased first inverter through 1 Mohm, second inverter and buffer | 20 uA quiescent, 14 uA at 0.2 V of input |

The currents are from an operating point at tt with each block on a supply of its own (plain ngspice, schematic), and the slicer's 14 uA from its own bench at tt. Each block is one hand-written SPICE subcircuit in cells/, and the top level cells/xo16m.spice only wires them. The core unit (nfet_01v8 6.5/0.5) is the common cell of M1, M2 and the core, so the core's gm is 12.5 times M1's at every corner. `make sizes` sweeps the kit's devices into gm/ID and inverter delay tables (build/tables) and prints each computed size with its reason, and `make test` checks those sizes against the cells.

## Results

The table below is the one that `signoff run signoff/xo16m.toml -j 2` wrote for the circuit of commit 66b9109, run in a working copy on this machine rather than by CI in a fresh clone. Every figure comes from the schematic with estimated wire loads; none comes from an extracted layout or the model. The run ended with SIGNOFF OPEN: the model row is not measured yet and stands on the pending list. Both stretch rows are met and gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Negative resistance at the crystal pins at 16 MHz | at least 300 | 449.02 | ohm | ss_hot | 449.02 | 725.57 | met on the schematic |
| Negative resistance under device mismatch | at least 300 | 438.68 | ohm | ss_hot sample 9 | 438.68 | 623 | met on the schematic |
| Quiescent core current change from 1.62 to 1.98 V | at most 1.5 | 0.81737 | % | ss_cold | 0.53227 | 0.81737 | met on the schematic |
| Core current error from 20 us after the start of a 10 us supply ramp | at most 10 | 0.016491 | % | ss_cold | 0.0034844 | 0.016491 | met on the schematic |
| Clock duty cycle, steady oscillation | at least 45, at most 55 | 49.025 | % | ss_cold | 49.025 | 49.966 | met on the schematic |
| Clock duty cycle under device mismatch | at least 45, at most 55 | 49.598 | % | tt sample 8 | 49.598 | 50.178 | met on the schematic |
| Supply current, steady oscillation | at most 400 | 314.45 | uA | tt | 314.45 | 314.45 | met on the schematic |
| Clock frequency against the crystal's resonance with a 10 pF load | at least -30, at most 30 | 8.5251 | ppm | ff_hot | -7.3206 | 8.5251 | met on the schematic |
| Negative resistance from the growth of the oscillation, whole circuit | at least 300 | 592.93 | ohm | tt | 592.93 | 592.93 | met on the schematic |
| Peak gain of the reference's positive-feedback loop | at most 0.8 | 0.44734 |  | ff_hot | 0.40429 | 0.44734 | met on the schematic |
| Reference current error 20 us after the end of a 1 ms supply ramp | at most 10 | 0.0058588 | % | ss_cold | 1.2629e-06 | 0.0058588 | met on the schematic |
| Phase margin of the current source's regulation loop | at least 60 | 88.879 | deg | ff_hot | 88.879 | 89.328 | met on the schematic |
| Model negative resistance against the transistors | at most 15 |  | % |  |  |  | not measured |
| Current-source output resistance with 300 mV across it | at least 1 | 29.477 | MOhm | ss_cold | 29.477 | 29.477 | met on the schematic (stretch) |
| Core current ripple under 50 mV of 2 MHz supply ripple | at most 1 | 0.91744 | % | tt | 0.91744 | 0.91744 | met on the schematic (stretch) |
| Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.433 | % | ss_cold | 49.433 | 49.932 | met on the schematic |
| Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 49.385 | % | ss_cold | 49.385 | 50.133 | met on the schematic |
| Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 49.425 | % | ss_cold | 49.425 | 50.224 | met on the schematic |
| Crystal and loads alone, ringing frequency against the analytic load resonance, magnitude, freq's integration options | at most 2 | 1.3475 | ppm | ff_hot | 1.3474 | 1.3475 | met on the schematic |
| Crystal and loads alone, decay read as Rm against 60 ohm, magnitude, freq's integration options | at most 1 | 0.00012498 | ohm | ff_hot | 7.9128e-07 | 0.00012498 | met on the schematic |
| Crystal and loads alone, ringing frequency against the analytic load resonance, magnitude, growth's integration options | at most 2 | 1.7054 | ppm | ff_hot | 1.7052 | 1.7054 | met on the schematic |
| Crystal and loads alone, decay read as Rm against 60 ohm, magnitude, growth's integration options | at most 1 | 0.00032481 | ohm | tt | 6.8851e-05 | 0.00032481 | met on the schematic |
| The IP's own capacitance on XI, load capacitor excluded | at most 0.8 | 0.59938 | pF | tt | 0.57602 | 0.59938 | met on the schematic |
| The IP's own capacitance on XO, load capacitor excluded | at most 0.5 | 0.44867 | pF | ss_hot | 0.38755 | 0.44867 | met on the schematic |
| Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 64.899 | mV | ss_cold | 64.899 | 91.147 | met on the schematic |
| DC gain of the current source's regulation amplifier | at least 40 | 53.944 | dB | ff_hot | 53.944 | 56.122 | met on the schematic |
| Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 1.5913e-09 | % | ss_hot | 2.4642e-10 | 1.5913e-09 | met on the schematic |
| Reference current error of an operating point started from each degenerate state | at most 10 | 0.044174 | % | tt | 0.018187 | 0.044174 | met on the schematic |

The supply current is the mean over the last 100 cycles of steady oscillation and includes the clkbuf_4 that loads CLK. Rows below the model's row are the two stretch rows and the design review's rows of the project's own.

## Getting started

The project needs ngspice 45, the sky130A PDK under $PDK_ROOT, Python 3 and `signoff`, the sign-off command installed on these machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints. Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make run` | installs the Python packages, then runs the oscillator at tt and prints its figures (rneg, growth and steady, without mismatch samples) |
| `make test` | installs the Python packages, builds the gm/ID tables and the GDS of the drawn blocks, and runs the project's tests, as CI does |

CI (.ci/run) runs `make test` and then `signoff run` whole on every configuration in signoff/, prints signoff/pending, and fails on SIGNOFF FAIL or ERROR. One bench at one corner runs with `make sim BENCH=rneg CORNER=ss_hot`. `make layout` writes the GDS of the drawn blocks to build/gds, and `make png` renders doc/xo_core.png and doc/xo_ref.png from it with KLayout.

## Verification

Benches are plain ngspice decks in benches/, except steady and freq, which are commands (benches/steady.py). They feed VDD through 1 ohm, put 1.5 pF of board strays on each pin, and load CLK with one sky130_fd_sc_hd__clkbuf_4 and 50 fF (benches/lib/board.spice). The crystal is a bench model of 60 ohm, 19.8 mH and 5 fF with 3 pF of shunt capacitance (benches/lib/crystal.spice). Its motional capacitor is preset through a series source that steps to zero at t = 0. Waveform figures are computed from the decks' data by post scripts with tools/xomeasure.py, whose tests give them known answers.

| Bench | Stimulus | Figure |
|---|---|---|
| rneg | .ac at 16 MHz, motional branch removed, C0 and loads in place | -Re(Z) between the pins |
| growth | motional branch preset small, 300 cycles, trapezoidal rule at 45 ps | 2 Lm ln(A2/A1) / (t2 - t1) + Rm |
| steady | short runs find the amplitude of zero envelope slope, then 300 cycles, last 100 measured | duty cycle, supply current, envelope drift |
| freq | as steady, trapezoidal rule at 40 ps | error against 15.998749 MHz |
| linereg | supply ramped to 1.62 V, then stepped to 1.98 V | core current change |
| startup | 0 to VDD in 10 us from all nodes at 0 | core current error from 20 us, against a running copy in the same deck |
| refstart | 0 to VDD in 1 ms | reference current error 20 us after the ramp, against a running copy |
| refloop | reference loop opened at gate2, the gate of M2 on a port of xo_ref, .ac | peak loop gain |
| rout | XO held 300 mV below VDD, .dc | output resistance of xo_isrc |
| ripple | 50 mV of 2 MHz on VDD | core current ripple |
| slicer | the slicer alone at 0.2, 0.5 and 1.0 V of 16 MHz sine | duty cycle |
| xtalring | the crystal and loads alone, ringing at freq's and growth's step | frequency and decay errors against the analytic values |
| pincap | the IP without xo_cload at its operating point, .ac | each pin's own capacitance |
| headroom | operating point | least VDS - max(VDS,sat, 4 kT/q) over xo_ref and xo_isrc |
| refnodeset | each degenerate state of the reference held through the operating point, then released for 30 us | worst reference current error |
| isrcloop | the source's regulation loop opened at the cascode's gate, .ac | phase margin, unity-gain frequency, loop and amplifier gain |
| isrcnodeset | the cascode's gate held at vdd and at 0 through the operating point, then released for 30 us | worst core current error |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ss_hot (ss, 1.62 V, 125 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low). Mismatch runs use the kit's statistical sections with fixed seeds: 12 samples of rneg at tt, ss_cold and ss_hot, and 8 samples of steady at tt. The planted fault tests/faults/startup_gate.patch ties the start-up follower's gate to the wrong line in the schematic and the layout of xo_ref alike, and two fault entries apply it and rebuild the GDS: one must fail the startup row, the other the reference_degenerate_states row.

xo_core is drawn by a gdstk script (layout/xo_core.py). In signoff/xo16m.toml its entry has a layout, so every row simulates the core as Magic extracts it, with capacitance only. signoff/xo_core.toml, of kind analog, lists xo_core alone, runs its DRC (KLayout and Magic), LVS and extraction, and holds neg_resistance on the extracted core at the four corners. The rneg deck includes the schematics of the other blocks for that configuration, and signoff drops those copies where it supplies the blocks itself. The planted fault tests/faults/core_contact.patch leaves out the mcons between the gate bar and the xi strap, and must fail lvs.

xo_ref is drawn the same way (layout/xo_ref.py) and is simulated extracted in signoff/xo16m.toml too. The drawn cell has the gate of M2 on a port of its own, gate2, which xo16m and every bench tie to vbn, except refloop, which opens the loop there. signoff/xo_ref.toml lists xo_ref alone, runs its DRC, LVS and extraction, and holds the startup row on the extracted reference at the four corners. The startup deck includes the schematics of the other blocks for that configuration.

CPU time of one run of each bench at ss_cold (`signoff sim signoff/xo16m.toml BENCH --corner ss_cold --samples 0 -j 1`, user and system time, this machine), from which each bench's time-out in signoff/xo16m.toml is set at four times, and at least 2 minutes:

| Bench | CPU s | Bench | CPU s | Bench | CPU s |
|---|---|---|---|---|---|
| freq | 112.4 | slicer | 40.8 | refstart | 2.5 |
| growth | 69.2 | ripple | 3.9 | refloop | 2.0 |
| steady | 66.1 | startup | 3.6 | headroom | 1.5 |
| xtalring | 45.5 | linereg | 3.2 | refnodeset | 2.2 |
| rneg | 1.8 | pincap | 1.8 | rout | 1.7 |
| isrcloop | 1.7 | isrcnodeset | 1.9 | | |

The startup, headroom, refnodeset, isrcloop and isrcnodeset times were taken again with the regulated source; the others are from the first cut.

The steady and freq runs spend about 20 s of this in the search for the equilibrium amplitude. The whole CI run in a fresh clone of commit 528077e took 4 min 58 s of wall time on 8 cores; its CPU time was not recorded (an earlier CI run of the first cut took 48 min of CPU time). The run above took 26 min 16 s of wall time and 52 min of CPU time on 2 cores.

The design review of the plan is kept in doc/design_review.rst, and each design failure met so far has a note in doc/failures/.

## Status

xo_core is drawn and `signoff run signoff/xo_core.toml` ends with SIGNOFF PASS. Its layout, rules and figures are described in doc/xo_core-layout.md. The table above predates the layout and comes from the schematic with estimated wire loads. xo_ref is drawn and `signoff run signoff/xo_ref.toml` ends with SIGNOFF PASS. Its layout, rules and figures, with the whole xo16m run on both drawn blocks extracted, are described in doc/xo_ref-layout.md. The other blocks are still schematics. The Verilog-A model, the layout of xo_isrc, and the datasheet are not built yet, and stand on the pending list with every row not met.

# READY at transistor level: early, and falling again, in the whole circuit's record

## Finding

The first transistor-level READY record of the whole circuit with the whole logic at tt (`signoff sim signoff/records/xo16m.toml ready_record --corner tt` on c5d399b, xo_ref, xo_isrc and xo_core extracted, the other blocks and the kit's cells as schematics) was stopped by its 60-minute time-out 107 us into its 160 us. Its rawfile, read up to there:

| Event | Time |
|---|---|
| amp_ok and slicer_run rise | 24.43 us |
| CLK's first pulse | 28.67 us |
| READY rises | 36.98 us, 187 rising edges of clk_raw after slicer_run |
| READY falls | 38.73 us, with slicer_run still high |
| READY rises and falls again | 48.93 and 52.11 us, 80.94 and 105.19 us |

READY should rise on the 1026th edge, should fall only with slicer_run, and CLK should have no pulse before it. The RTL in Verilator around the model (ready_model), the flow's netlist in Icarus with the kit's cell models (reset) and the running cells at transistor level with READY preset (clockgate, drain, steady and freq) all behave as designed.

## Cause

The logic and its netlist are not at fault. The record's step bound of 0.6 ns was too coarse for the logic's edges.

The slicer makes clk_raw from the crystal's sine, so no source puts a breakpoint on its edges, and ngspice's truncation-error control alone sets the steps there. In the record the step just before each rising edge of clk_raw, while the slicer's second inverter swings, was 313 ps long at the median and up to the bound of 0.6 ns. The step across the edge's VDD/2 crossing was 142 ps long at the median and up to 395 ps. From clk_raw through the clock gate and the two clock-tree stages to a counter bit takes 530 ps (median at 0.2 ns), so whole chains switched inside one step, and flops took a new state with no clock edge or toggled twice. The READY flop's fall shows this plainly. Between 38.73366 and 38.73400 us, in one 0.34 ns step, READY went from 1.800 V to 0.046 V while clk_raw was still at -1 mV and slicer_run at 1.800 V, so no input of that flop moved.

The other suspects were ruled out from the same rawfile:

| Suspect | Reading after slicer_run rises |
|---|---|
| a dip on amp_ok or slicer_run | minimum 1.798 V and 1.796 V |
| slow or runt clk_raw edges | 1312 rising edges after 25.3 us, each crossing 10%, 50% and 90% of VDD once; 10-90% rise 273 ps median, 586 ps worst; fall 264 ps and 550 ps |
| the enable flop's operating point | gate_on at 5 nV in the operating point |
| port order of the kit's cells | every master of cells/xo_ready.spice (inv_1, and2_2, and2b_2, a21o_1, or2_1, ha_1, clkbuf_8, dlclkp_1, dfrtp_1, dfxtp_1, buf_4, conb_1) is connected in the order of its subcircuit in the kit's SPICE |

A hold race between the READY flop and the counter is excluded by construction, because the counter's clock comes later than clk_raw through the gate and the tree.

The runs below separate the logic from the step bound. Each is plain ngspice at tt on e62a96c with the record's options (`method=trap trtol=2`), the kit's sky130_fd_sc_hd SPICE and cells/xo_ready.spice. "Buffer" is clk_raw from a sky130_fd_sc_hd__buf_4 driven through 1 kohm from a 16 MHz source, either a pulse with 0.3 ns edges or a rail-to-rail sine. "Slicer" is cells/xo_slicer.spice on the load capacitors, driven by a 0.35 V sine at 16 MHz on 0.6 V through 50 ohm. In both, amp_ok rises through a sky130_fd_sc_hd__buf_2 at 1.03 us. "Record" is the deck that signoff wrote for the record above, with the step bound changed and the counter saved.

| Run | Step bound | Result |
|---|---|---|
| buffer from the pulse, to 67 us | 0.6 ns | READY at 65.13 us on the 1026th rising edge after slicer_run, CLK's first pulse on the next edge, no counting error |
| buffer from the sine, to 8 us | 0.6 ns | 14 counting errors, the first from 3 to 6 at 1.408 us, and a CLK pulse at 6.44 us with READY low |
| buffer from the sine, to 8 us | 0.2 ns | 109 edges counted without error, no CLK pulse |
| slicer, to 3.6 us | 0.6 ns | the count went from 7 to 9 at 2.216 us, and it stayed at 25 for three edges from 3.344 us |
| slicer, to 10 us | 0.2 ns | 131 edges counted without error |
| slicer, to 70 us | 0.2 ns | see the table of the fix |
| record, to 42 us | 0.2 ns | slicer_run rose at 24.24 us and the 259 edges after it were counted without error, with READY low and no CLK pulse (the 0.6 ns record had a CLK pulse at 28.67 us and READY at 36.98 us) |

At 2.216 us in the slicer run at 0.6 ns, one 270 ps step took clk_raw from 0.75 V to 1.70 V, count_clk to 1.48 V, the tree's leaf to 1.61 V and count_1 to count_3 to their new levels. count_0, whose D input is its own inverse, passed through 0.56 V and came back high. At 3.344, 3.407 and 3.469 us count_0 fell from 1.80 V to below 0.30 V in single steps of 317 to 392 ps while the slicer's second inverter swung and clk_raw was still at 0 V, and each following edge set it again. The buffer runs from the pulse count correctly because the source's breakpoints make ngspice restart with short steps at every edge. From the sine, which has none, the same logic fails at 0.6 ns as it does behind the slicer.

## Fix

benches/ready_record.py bounds the step at 0.2 ns and saves the synchroniser's output, gate_on and the counter's bits beside the vectors it measures. The record then takes about 5 200 steps per microsecond instead of 2 000, about 830 000 for its 160 us, and its step limit is 1 700 000. The record at 0.2 ns to 42 us took 2673 s of CPU, so the whole record should take about 3 hours, within the 360-minute time-out. The trapezoidal rule at 0.2 ns slows the crystal's ring by 34 ppm instead of 303 ppm.

The slicer run at 0.2 ns to 70 us:

| Event | Result |
|---|---|
| slicer_run rises | 1.03 us |
| READY rises | 65.72 us, on the 1026th rising edge of clk_raw after slicer_run |
| CLK's first pulse | 65.78 us, on the next rising edge |
| CLK's pulses to 70 us | 67, each 30.84 to 30.87 ns high |
| READY after it rose | never below 1.797 V |

The counter stepped by exactly one on every edge up to 1023, wrapped to 0 with READY and then held. The run took 3356 s of CPU.

The whole record at 0.2 ns (`signoff sim signoff/records/xo16m.toml ready_record --corner tt --samples 0 -j 1` on 9116eb4), read with the bench's own measure from its rawfile at 109.5 us while it ran on, raised READY at 89.23 us on the 1026th edge after slicer_run, 64.99 us after amp_ok, with CLK's first pulse on the next edge, none before READY and none shorter than 48.92% of a period. xrecord also bounds its step at 0.6 ns, with xo_ready_run, whose synchroniser, READY and enable flops are clocked by the slicer's clk_raw in the same way.

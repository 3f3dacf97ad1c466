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

READY should rise on the 1026th edge, should fall only with slicer_run, and CLK should have no pulse before it. The RTL in Verilator around the model (ready_model), the flow's netlist in Icarus with the kit's cell models (reset) and the running cells at transistor level with READY preset (clockgate, drain, steady and freq) all behave as designed. The whole netlist's connections to the kit's SPICE cells were checked by port order (dfrtp_1, dlclkp_1, ha_1, or2_1, and2b_2, a21o_1, conb_1, clkbuf_8, buf_4).

## Cause

Not found yet. READY can only fall when RESET_B of its flop (slicer_run, through a buf_4 from the and2 of EN and amp_ok) falls, and slicer_run never crossed VDD/2 in the record, so a short dip of amp_ok or of the slicer's clock below the cells' thresholds but not below VDD/2 is the first suspect. A run of the whole logic alone at tt from a kit buffer's clock, to separate the logic from the analog blocks, did not finish within 500 s on the loaded machine.

## Next

Run the whole logic alone with a clean clock, then the record with amp_ok, slicer_run and the counter's bits saved. The record is outside CI (signoff/records/xo16m.toml), and its time-out is now 360 minutes.

# Logic co-simulation: Icarus through d_cosim lost and repeated clock edges

## Finding

The self-checking bench around the model first loaded the logic through ngspice's d_cosim with Icarus (simulation="ivlng"). READY rose 986 rising edges of clk_raw after the reset's release instead of 1026, although the same RTL counts 1026 in Icarus alone. A divide-by-two flop, the smallest case, gave 665 rising edges of its output for 1600 of a 16 MHz clock from a pulse source with 0.2 ns edges, 100 us of transient at a step of at most 1 ns (800 are due). At 5 ns it gave 800, at 0.1 ns 767, and with the bridge delays and d_cosim's delay at 1 ps it gave 1600, one toggle on every edge. These were one-off decks in a scratch folder on ngspice 45, not kept in the project.

## Cause

The count depends on the analog step, so events are lost or repeated between Icarus and ngspice's time steps. The same divider built by Verilator (ngspice vlnggen) gave exactly 800 at steps of 0.1, 1 and 5 ns.

## Fix

The bench builds the logic with Verilator in its run folder. Verilator cannot read the kit's primitive-based cell models, so the clock gate is given by benches/lib/dlclkp_functional.sv, a latch transparent while CLK is low and GCLK = CLK & latch, as the kit's Verilog describes sky130_fd_sc_hd__dlclkp_1. d_cosim takes one input and one output vector, whose first node is the top bit (rtl/xo_ready_cosim.sv). With this build the first full run at tt counted 1024 cycles after the synchroniser at each of the seven releases of the reset.

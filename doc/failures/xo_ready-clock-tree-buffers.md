# xo_ready: the stock flow's clock tree switches at 16 MHz after ready

## Finding

The first run of the stock flow on xo_ready (`flow/run.sh` with the platform's CTS and port buffering) left 9 delay buffers and 4 tree buffers on clk_raw, 13 sky130_fd_sc_hd__clkbuf_8 in all, and a sky130_fd_sc_hd__clkdlybuf4s15_1 on each of the six ports, CLK among them. Every buffer on clk_raw and on CLK switches at 16 MHz while ready is high, where only the synchroniser, the ready and enable flops and the two clock gates may switch, and CLK left through a delay cell.

## Cause

TritonCTS took the two latch-based clock gates as macro sinks, built one tree for them and one for the registers, and balanced the latency of the gates' subtree (the counter behind count_gate) with a chain of delay buffers ("Balancing latency for clock clk_raw, inserted 9 delay buffers" in 4_1_cts.log). At 62.5 ns there is no skew to balance. The flow's buffer_ports picks the smallest buffer that fits, which on sky130hd is the delay cell.

## Fix

flow/config.mk builds a tree on count_clk alone (CTS_ARGS with -clk_nets count_clk) and sets DONT_BUFFER_PORTS. clk_raw now reaches the six cells on it as one net from the port, and clock_gate (a dlclkp_1) drives the 50 fF of the SDC's load on CLK itself, with no slew or capacitance violation at either corner. The routed layout has no DRC or antenna violation and no negative slack at either corner (the flow bench), and the cells that switch while ready is high are the 14 of xo_ready_run in cells/xo_ready.spice.

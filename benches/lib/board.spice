* supply resistance, pad and board strays, clock load
* the bench drives vsup; every other IP node is fed through these
rsup vsup vdd 1
cpad_xi xi 0 1.5p
cpad_xo xo 0 1.5p
cclk clk 0 50f
xclkload clk 0 0 vdd vdd clkload sky130_fd_sc_hd__clkbuf_4

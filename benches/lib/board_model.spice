* the board of board.spice for the behavioural model's long records: the
* clock load's clkbuf_4 is its pin capacitance from the kit's Liberty at tt
* (2.1 fF), because its transistors cost five times the model's own time a step
rsup vsup vdd 1
cpad_xi xi 0 1.5p
cpad_xo xo 0 1.5p
cclk clk 0 50f
cclkload clk 0 2.1f

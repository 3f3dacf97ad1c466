// The kit's clock gate as its Verilog describes it: a latch transparent while CLK is
// low, and GCLK = CLK & latch. Verilator cannot read the kit's primitive-based models.
module sky130_fd_sc_hd__dlclkp_1 (
    input  wire CLK,
    input  wire GATE,
    output wire GCLK
);
    logic enable;

    always_latch
        if (!CLK) enable = GATE;

    assign GCLK = CLK & enable;
endmodule

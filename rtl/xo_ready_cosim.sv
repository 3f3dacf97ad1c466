`timescale 1ps / 1ps

// d_cosim gives each vector's first listed node its most significant bit,
// so the node lists read as these concatenations
module xo_ready_cosim (
    input  wire [2:0] in,
    output wire [3:0] out
);

    wire clk_raw, en, amp_ok;
    wire ready, clk, slicer_on, slicer_run;

    assign {clk_raw, en, amp_ok} = in;
    assign out = {ready, clk, slicer_on, slicer_run};

    xo_ready logic_block (
        .clk_raw   (clk_raw),
        .en        (en),
        .amp_ok    (amp_ok),
        .ready     (ready),
        .clk       (clk),
        .slicer_on (slicer_on),
        .slicer_run(slicer_run)
    );

endmodule

// d_cosim takes one input and one output vector, and its first node is the top bit
module xo_ready_cosim (
    input  wire [2:0] in,
    output wire [3:0] out
);
    xo_ready logic_block (
        .clk_raw   (in[2]),
        .en        (in[1]),
        .amp_ok    (in[0]),
        .ready     (out[3]),
        .clk       (out[2]),
        .slicer_on (out[1]),
        .slicer_run(out[0])
    );
endmodule

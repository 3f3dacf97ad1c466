module xo_ready (
    input  logic clk_raw,
    input  logic en,
    input  logic amp_ok,
    output logic ready,
    output logic clk,
    output logic slicer_on,
    output logic slicer_run
);

    localparam int unsigned CYCLES = 1024;

    logic       rst_n;
    logic [1:0] sync;
    logic       run;
    logic       counting;
    logic       count_clk;
    logic [9:0] count;
    logic       gate_on;

    assign rst_n = en & amp_ok;
    assign slicer_run = rst_n;
    assign slicer_on = rst_n | gate_on;

    // release synchroniser
    always_ff @(posedge clk_raw or negedge rst_n)
        if (!rst_n) sync <= '0;
        else sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // counter, clocked only until ready
    assign counting = run & ~ready;

    sky130_fd_sc_hd__dlclkp_1 count_gate (
        .CLK (clk_raw),
        .GATE(counting),
        .GCLK(count_clk)
    );

    always_ff @(posedge count_clk or negedge rst_n)
        if (!rst_n) count <= '0;
        else count <= count + 1'b1;

    // ready rises on the 1024th rising edge of clk_raw after the edge that raises run,
    // which is the 1026th after rst_n rises; the counter wraps to 0 on that edge
    always_ff @(posedge clk_raw or negedge rst_n)
        if (!rst_n) ready <= 1'b0;
        else if (count == 10'(CYCLES - 1)) ready <= 1'b1;

    // The gate's enable has no reset of any kind. A clear could reach the gate's latch
    // while it closes after a rising edge and cut a pulse short, so the enable changes
    // only on a falling edge, half a period away from the latch closing.
    always_ff @(negedge clk_raw)
        gate_on <= ready;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk_raw),
        .GATE(gate_on),
        .GCLK(clk)
    );

endmodule

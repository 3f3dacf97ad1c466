`timescale 1ns / 1ps

module xo_ready_reset_tb;

    localparam real HALF = 31.25;
    localparam int READY_EDGE = 1026;
    localparam real PARK = 800.0;
    localparam real STALL = 1.0e6;

    logic clk_raw = 1'b1;
    logic en = 1'bx;
    logic amp_ok = 1'bx;
    logic running = 1'b0;
    logic watching = 1'b0;
    wire ready, clk, slicer_on, slicer_run;

    int failures = 0;
    int edges = 0;
    int ready_edge = 0;
    int clk_pulses = 0;
    realtime raw_rise = -1.0, raw_fall = -1.0, clk_rise = -1.0;

    xo_ready dut (
        .clk_raw(clk_raw),
        .en(en),
        .amp_ok(amp_ok),
        .ready(ready),
        .clk(clk),
        .slicer_on(slicer_on),
        .slicer_run(slicer_run)
    );

    // Icarus 13 gives $isunknown of a concatenation as 1 for known bits, so reduce instead
    function automatic bit unknown(input logic [3:0] value);
        return ^value === 1'bx;
    endfunction

    task automatic report;
        $display("figure clk_pulses %0d", clk_pulses);
        $display("figure failures %0d", failures);
        $display("done");
        $finish;
    endtask

    task automatic fail(string message);
        $display("fail %0.3f %s", $realtime, message);
        failures++;
    endtask

    // the slicer's clock, while the crystal runs and slicer_on powers the slicer,
    // whose output rests low when it is off
    always begin
        wait (running && slicer_on === 1'b1);
        #(HALF) clk_raw = 1'b1;
        #(HALF) clk_raw = 1'b0;
    end
    always @(negedge slicer_on)
        if (watching) clk_raw = 1'b0;

    always @(posedge clk_raw) begin
        raw_rise = $realtime;
        edges++;
    end
    always @(negedge clk_raw) raw_fall = $realtime;

    // no unknown output once the first falling edge has settled the enable flop
    always @(ready, clk, slicer_on, slicer_run)
        if (watching && unknown({ready, clk, slicer_on, slicer_run}))
            fail($sformatf("unknown output ready=%b clk=%b slicer_on=%b slicer_run=%b",
                           ready, clk, slicer_on, slicer_run));

    // CLK pulses are whole clk_raw pulses
    always @(posedge clk) begin
        #0;
        if (watching && raw_rise != $realtime) fail("CLK rose away from a rising edge of clk_raw");
        clk_rise = $realtime;
        clk_pulses++;
    end
    always @(negedge clk) begin
        #0;
        if (watching && raw_fall != $realtime) fail("CLK fell away from a falling edge of clk_raw");
        if (watching && $realtime - clk_rise != HALF)
            fail($sformatf("CLK pulse of %0.3f ns", $realtime - clk_rise));
    end

    // ready rises on the 1026th rising edge of clk_raw after rst_n rises
    task automatic expect_ready;
        edges = 0;
        ready_edge = 0;
        while (ready_edge == 0 && edges < 2 * READY_EDGE) begin
            @(posedge clk_raw);
            #1;
            if (ready) ready_edge = edges;
        end
        if (ready_edge != READY_EDGE) fail($sformatf("ready rose at edge %0d, not %0d", ready_edge, READY_EDGE));
        $display("figure ready_edge %0d", ready_edge);

        // the gate opens at the falling edge after ready, and passes the next rising edge
        @(negedge clk_raw);
        @(posedge clk_raw);
        #1;
        if (!clk) fail("CLK did not follow clk_raw after ready");
    endtask

    // EN or amp_ok falls at delay after a rising edge of clk_raw
    task automatic stop(input bit use_en, input real delay);
        int pulses;
        @(posedge clk_raw);
        #(delay);
        if (use_en) en = 1'b0;
        else amp_ok = 1'b0;
        #0.001;
        if (ready || slicer_run) fail("ready or slicer_run stayed high after the reset fell");
        if (!slicer_on) fail("slicer_on fell before the enable flop cleared");
        pulses = clk_pulses;
        @(negedge clk_raw);
        #1;
        if (slicer_on) fail("slicer_on stayed high after the falling edge that follows the reset");
        running = 1'b0;
        #(4 * HALF);
        if (clk || clk_raw) fail("CLK or clk_raw did not rest low with the slicer off");
        if (clk_pulses - pulses > 1) fail("CLK ran on after the reset fell");
    endtask

    task automatic start(input real delay);
        #(delay);
        en = 1'b1;
        amp_ok = 1'b1;
        running = 1'b1;
    endtask

    initial begin
        // Power-up with clk_raw high and every flop and latch unknown. The inputs
        // settle low after time 0, so the RTL's edge-triggered clear sees a fall too.
        #1;
        en = 1'b0;
        amp_ok = 1'b0;

        // the slicer, powered by the unknown enable flop, parks its input and clk_raw falls
        #(PARK) clk_raw = 1'b0;
        #1;
        watching = 1'b1;
        if (unknown({ready, clk, slicer_on, slicer_run}))
            fail("an output is still unknown after the first falling edge");
        if (ready || clk || slicer_on || slicer_run) fail("an output is high after reset");

        // start in the low phase, and count
        start(10.0);
        expect_ready();

        // EN falls in the high phase, at a rising edge and in the low phase
        stop(1'b1, 5.0);
        start(17.0);
        expect_ready();
        stop(1'b1, 0.0);
        start(3.0);
        expect_ready();
        stop(1'b1, HALF + 5.0);

        // the crystal stops with clk_raw high: the slicer parks it low within a microsecond
        start(11.0);
        expect_ready();
        @(posedge clk_raw);
        #5;
        amp_ok = 1'b0;
        running = 1'b0;
        #0.001;
        if (ready || slicer_run) fail("ready or slicer_run stayed high after amp_ok fell");
        if (!clk_raw) fail("clk_raw did not stop high");
        #(PARK) clk_raw = 1'b0;
        #1;
        if (clk || slicer_on) fail("CLK or slicer_on stayed high after the parked falling edge");

        // amp_ok falls in the low phase
        start(7.0);
        expect_ready();
        stop(1'b0, HALF + 11.0);

        report();
    end

    // a test that waits for an edge that never comes
    initial begin
        #(STALL);
        fail("the test stalled");
        report();
    end

endmodule

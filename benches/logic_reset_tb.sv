// ============================================================================
// logic_reset_tb.sv  unknown outputs of the logic around reset
// ============================================================================

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real CLOCK_NS         = 10000.0;
    localparam int  OUTPUTS          = 19;
    localparam int  SETTLE_EDGES     = 16;
    localparam int  CONVERSION_EDGES = 160;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        test;
    logic        bs;
    logic        chop;
    logic        rst_int_n;
    logic        test_q;
    logic        bitstream;
    logic        done;
    logic [13:0] code;

    scitherm_logic logic_core (.*);

    // ------------------------------------------------------------------------
    // Output bits
    // ------------------------------------------------------------------------
    // A bit found unknown at any sample counts once, and its first sample is
    // printed.
    string names [OUTPUTS];
    bit    unknown [OUTPUTS];
    bit    sampling = 1'b0;
    int    unknowns = 0;

    initial begin
        names[0] = "chop";
        names[1] = "rst_int_n";
        names[2] = "test_q";
        names[3] = "bitstream";
        names[4] = "done";
        for (int k = 0; k < 14; k++)
            names[5 + k] = $sformatf("code[%0d]", k);
        foreach (unknown[k])
            unknown[k] = 1'b0;
    end

    task automatic sample(input string phase);
        logic [OUTPUTS-1:0] bits;
        bits = {code, done, bitstream, test_q, rst_int_n, chop};
        for (int k = 0; k < OUTPUTS; k++)
            if ($isunknown(bits[k]) && !unknown[k]) begin
                unknown[k] = 1'b1;
                $display("UNKNOWN %s is %b %s at %0d ns", names[k], bits[k], phase, $time);
            end
    endtask

    string phase = "with the clock unknown";

    always @(clk or rst_n)
        if (sampling) begin
            #1;
            sample(phase);
        end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Every input starts unknown. The reset is asserted before the clock
    // runs, released once the inputs are known, and asserted again during a
    // conversion with the inputs unknown. Each start after a release falls in
    // the settling and is held to its end. The bit source gives a density of
    // one third, so the code is no constant.
    task automatic clock_edges(input int count);
        repeat (count) begin
            #(CLOCK_NS / 2) clk = 1'b1;
            #(CLOCK_NS / 2) clk = 1'b0;
        end
    endtask

    int edge_count = 0;

    always @(negedge clk)
        if (phase == "after reset")
            bs <= (edge_count++ % 3 == 0);

    initial begin
        clk   = 1'bx;
        rst_n = 1'bx;
        start = 1'bx;
        test  = 1'bx;
        bs    = 1'bx;

        #1000 rst_n = 1'b0;
        sampling = 1'b1;
        #1000 sample(phase);
        #1000 clk = 1'b0;

        phase = "in reset with the inputs unknown";
        clock_edges(4);

        phase = "in reset with the inputs known";
        start = 1'b0;
        test  = 1'b0;
        bs    = 1'b0;
        clock_edges(4);

        phase = "after reset";
        rst_n = 1'b1;
        clock_edges(4);
        start = 1'b1;
        clock_edges(1);
        start = 1'b0;
        clock_edges(SETTLE_EDGES + CONVERSION_EDGES + 20);

        start = 1'b1;
        clock_edges(1);
        start = 1'b0;
        clock_edges(CONVERSION_EDGES / 2);

        phase = "in a reset during a conversion with the inputs unknown";
        start = 1'bx;
        test  = 1'bx;
        bs    = 1'bx;
        rst_n = 1'b0;
        clock_edges(4);

        phase = "after reset";
        start = 1'b0;
        test  = 1'b1;
        bs    = 1'b0;
        rst_n = 1'b1;
        clock_edges(2);
        start = 1'b1;
        clock_edges(1);
        start = 1'b0;
        clock_edges(SETTLE_EDGES + CONVERSION_EDGES + 20);

        sampling = 1'b0;
        foreach (unknown[k])
            unknowns += unknown[k];
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

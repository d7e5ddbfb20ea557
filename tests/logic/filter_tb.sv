// ============================================================================
// filter_tb.sv  known-answer test of the conversion logic
// ============================================================================

`timescale 1ns / 1ps

module filter_tb;

    localparam int SETTLE = 16;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        test = 1'b0;
    logic        bs = 1'b0;
    logic        chop, rst_int_n, test_q, bitstream, done;
    logic [13:0] code;

    int passed = 0;
    int failed = 0;

    scitherm_logic #(.SETTLE_CYCLES(SETTLE)) dut (.*);

    always #5000 clk = ~clk;

    task automatic check(input string name, input logic ok);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // Bit source: density of ones set by a pattern of period three
    int edge_count = 0;
    logic reset_bit = 1'b0;
    always @(negedge clk) begin
        edge_count++;
        bs <= !rst_int_n ? reset_bit : (edge_count % 3 == 0);
    end

    // Expected code of the same bits, accumulated in the testbench
    function automatic int expected_code(input int first_edge);
        int acc1 = 0, acc2 = 0;
        for (int k = 0; k < 160; k++) begin
            acc1 += ((first_edge + k) % 3 == 0);
            acc2 += acc1;
        end
        return acc2;
    endfunction

    int   start_edge;
    int   done_edges;
    int   reset_edges;
    logic chop_seen [0:7];

    task automatic convert(input logic test_level, input logic bit_in_reset);
        test      = test_level;
        reset_bit = bit_in_reset;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        start_edge = edge_count;
        done_edges  = 0;
        reset_edges = 0;
        while (!done) begin
            @(posedge clk);
            #1;
            done_edges++;
            if (!rst_int_n && !done) reset_edges++;
            if (done_edges >= SETTLE + 2 && done_edges <= SETTLE + 9)
                chop_seen[done_edges - SETTLE - 2] = chop;
            // A start in the middle of a conversion must change nothing
            if (done_edges == 50) start = 1'b1;
            if (done_edges == 51) start = 1'b0;
            if (done_edges > 200 + SETTLE) break;
        end
    endtask

    initial begin
        rst_n = 1'b0;
        #1;
        check("outputs known in reset", !$isunknown({chop, rst_int_n, test_q, bitstream, done, code}));
        check("integrators reset", rst_int_n == 1'b0);
        #20000 rst_n = 1'b1;

        convert(1'b0, 1'b0);
        check("done after the settle and run edges", done_edges == SETTLE + 160);
        check("integrators reset for the settle cycles", reset_edges == SETTLE - 1);
        check("code of density one third", code == 14'(expected_code(start_edge + SETTLE)));
        check("test not selected", test_q == 1'b0);
        // The first eight edges after the reset send the signs of cycles 4 to
        // 11 of the pattern + - - +, one cycle ahead of their use
        check("chop pattern", {chop_seen[0], chop_seen[1], chop_seen[2], chop_seen[3],
                                chop_seen[4], chop_seen[5], chop_seen[6], chop_seen[7]}
                               == 8'b0011_0011);

        // The bit registered at the end of the reset cycle is dropped
        begin
            convert(1'b1, 1'b1);
            check("reset-cycle bit ignored", code == 14'(expected_code(start_edge + SETTLE)));
            check("test registered at start", test_q == 1'b1);
        end

        // Code is held until the next start
        repeat (20) @(posedge clk);
        check("code held", done == 1'b1);
        check("integrators reset while idle", rst_int_n == 1'b0);

        $display("logic: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

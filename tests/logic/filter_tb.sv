// ============================================================================
// filter_tb.sv  known-answer test of the conversion logic
// ============================================================================

`timescale 1ns / 1ps

module filter_tb;

    localparam int SETTLE = 16;
    localparam int CYCLES = 160;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        test = 1'b0;
    logic        bs = 1'b0;
    logic        chop, rst_int_n, test_q, bitstream, done;
    logic [13:0] code;

    int passed = 0;
    int failed = 0;

    scitherm_logic #(.CYCLES(CYCLES), .SETTLE_CYCLES(SETTLE)) dut (.*);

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

    // Rising edges since the release of rst_n
    int since_release = 0;
    always @(posedge clk)
        if (rst_n) since_release++;
        else since_release = 0;

    // Expected code of the same bits, accumulated in the testbench
    function automatic int expected_code(input int first_edge);
        int acc1 = 0, acc2 = 0;
        for (int k = 0; k < CYCLES; k++) begin
            acc1 += ((first_edge + k) % 3 == 0);
            acc2 += acc1;
        end
        return acc2;
    endfunction

    int   start_edge;
    int   taken_edge;
    int   done_edges;
    int   reset_edges;
    int   waited_edges;
    int   seen_edge;
    logic chop_seen [0:7];

    // Start seen at the next rising edge, then edges counted from the edge
    // that releases the integrators to the one that raises done
    task automatic convert(input logic test_level, input logic bit_in_reset);
        test      = test_level;
        reset_bit = bit_in_reset;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        seen_edge    = since_release;
        waited_edges = 0;
        while (!rst_int_n && waited_edges <= SETTLE + 2) begin
            @(posedge clk);
            #1;
            waited_edges++;
        end
        // The first bit accumulated is set at the falling edge after the
        // start edge
        start_edge  = edge_count + (waited_edges > 0);
        taken_edge  = since_release - (rst_int_n ? 0 : 1);
        done_edges  = 0;
        reset_edges = 0;
        while (!done) begin
            @(posedge clk);
            #1;
            done_edges++;
            if (!rst_int_n && !done) reset_edges++;
            if (done_edges >= 1 && done_edges <= 8)
                chop_seen[done_edges - 1] = chop;
            // A start in the middle of a conversion must change nothing
            if (done_edges == 50) start = 1'b1;
            if (done_edges == 51) start = 1'b0;
            if (done_edges > CYCLES + 40) break;
        end
    endtask

    initial begin
        rst_n = 1'b0;
        #1;
        check("outputs known in reset", !$isunknown({chop, rst_int_n, test_q, bitstream, done, code}));
        check("integrators reset", rst_int_n == 1'b0);
        #20000 rst_n = 1'b1;

        // The start is seen at the first edge after the release, held
        // through the settling, and taken at edge SETTLE + 1
        convert(1'b0, 1'b0);
        check("start seen within the settling", seen_edge >= 1 && seen_edge <= SETTLE);
        check("start held through the settling", waited_edges == SETTLE + 1 - seen_edge);
        check("start taken at the first edge after the settling", taken_edge == SETTLE + 1);
        check("done after the run edges", done_edges == CYCLES);
        check("integrators released for the whole run", reset_edges == 0);
        check("code of density one third", code == 14'(expected_code(start_edge)));
        check("test not selected", test_q == 1'b0);
        // The first eight edges of the run send the signs of cycles 2 to 9
        // of the pattern + - - +, one cycle ahead of their use
        check("chop pattern", {chop_seen[0], chop_seen[1], chop_seen[2], chop_seen[3],
                                chop_seen[4], chop_seen[5], chop_seen[6], chop_seen[7]}
                               == 8'b1001_1001);

        // Later starts are taken at once, and the bit of the idle cycle
        // before the start is dropped
        begin
            convert(1'b1, 1'b1);
            check("later start taken at once", waited_edges == 0);
            check("done after the run edges again", done_edges == CYCLES);
            check("idle-cycle bit ignored", code == 14'(expected_code(start_edge)));
            check("test registered at start", test_q == 1'b1);
        end

        // Code is held until the next start
        repeat (20) @(posedge clk);
        check("code held", done == 1'b1);
        check("integrators reset while idle", rst_int_n == 1'b0);
        check("first chop sign sent while idle", chop == 1'b0);

        $display("logic: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

// ============================================================================
// logic_tb.sv  self-checking testbench of the logic with the model
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

    localparam real CLOCK_NS     = 10000.0;
    localparam real WINDOW_NS    = 10.0;
    localparam int  SETTLE       = 16;
    localparam int  CYCLES       = 160;
    localparam int  DONE_EDGE    = CYCLES;
    localparam int  HOLD_EDGES   = 40;
    localparam int  FULL_SCALE   = 12880;
    localparam int  RATIO_LSB    = 4;
    localparam int  OFFSET_LSB   = 1;
    localparam real TEST_SPAN_V  = 1.05;
    localparam real BANK_RATIO   = 11.0;
    localparam int  MAX_EDGES    = 4000;

    // Chop signs of the accumulated cycles, + - - +, with 1 for minus
    localparam logic [3:0] CHOP_PATTERN = 4'b0110;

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

    scitherm_model dut (.*);

    bench_clock #(.PERIOD_NS(CLOCK_NS)) clock (.clk(clk));

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------
    int failures = 0;

    task automatic check(input string label, input string name, input bit ok,
                         input string detail);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s (%s)", label, name, detail);
        end
    endtask

    // ------------------------------------------------------------------------
    // Edge checks
    // ------------------------------------------------------------------------
    // Every rising edge is compared with a reference sequencer. Misses are
    // gathered by kind and reported once a conversion, so that one fault
    // gives one line and not one line an edge. The first SETTLE edges after
    // rst_n only settle, and a start seen there is taken at edge SETTLE + 1.
    localparam int BITSTREAM_KIND = 0;
    localparam int TEST_Q_KIND    = 1;
    localparam int RESET_KIND     = 2;
    localparam int DONE_KIND      = 3;
    localparam int HOLD_KIND      = 4;
    localparam int CHOP_KIND      = 5;
    localparam int APPLIED_KIND   = 6;
    localparam int SETTLE_KIND    = 7;
    localparam int KINDS          = 8;

    string kind_names [KINDS];
    int    misses     [KINDS];
    string first_miss [KINDS];

    bit          monitoring = 1'b0;
    bit          busy = 1'b0;
    int          index = 0;
    int          edges = 0;
    bit          held = 1'b0;
    int          start_edges [$];
    logic        expected_test_q = 1'b0;
    logic        expected_done = 1'b0;
    bit          holding = 1'b0;
    logic [13:0] held_code = '0;

    initial begin
        kind_names = '{"bitstream is bs of the edge", "test_q follows test only while idle",
                       "rst_int_n high from the start edge to done", "done rises at edge 160 and holds",
                       "code holds until the next start", "chop sent as + - - +",
                       "chop applied one cycle later", "no start taken in the settling"};
        foreach (misses[kind])
            misses[kind] = 0;
    end

    function automatic void miss(input int kind, input string detail);
        if (misses[kind] == 0)
            first_miss[kind] = detail;
        misses[kind]++;
    endfunction

    always @(posedge clk) begin
        logic  bs_at_edge;
        logic  start_at_edge;
        logic  test_at_edge;
        string place;

        if (monitoring && rst_n !== 1'b1) begin
            busy            = 1'b0;
            held            = 1'b0;
            edges           = 0;
            expected_test_q = 1'b0;
            expected_done   = 1'b0;
            holding         = 1'b0;
        end else if (monitoring) begin
            bs_at_edge    = bs;
            start_at_edge = start;
            test_at_edge  = test;
            edges++;
            if (!busy)
                expected_test_q = test_at_edge;
            if (!busy && edges <= SETTLE && start_at_edge === 1'b1)
                held = 1'b1;
            if (!busy && edges > SETTLE && (start_at_edge === 1'b1 || held)) begin
                busy            = 1'b1;
                held            = 1'b0;
                index           = 0;
                expected_test_q = test_at_edge;
                expected_done   = 1'b0;
                holding         = 1'b0;
                start_edges.push_back(edges);
            end else if (busy) begin
                index++;
                if (index == DONE_EDGE) begin
                    busy          = 1'b0;
                    expected_done = 1'b1;
                end
            end

            if (busy)
                place = $sformatf("conversion edge %0d", index);
            else
                place = $sformatf("idle edge %0d", edges);

            #1;
            if (bitstream !== bs_at_edge)
                miss(BITSTREAM_KIND, $sformatf("%s gives %b after bs %b", place, bitstream, bs_at_edge));
            if (test_q !== expected_test_q)
                miss(TEST_Q_KIND, $sformatf("%s gives %b where %b was due", place, test_q, expected_test_q));
            if (rst_int_n !== busy)
                miss(RESET_KIND, $sformatf("%s gives %b", place, rst_int_n));
            if (!busy && edges <= SETTLE && rst_int_n !== 1'b0)
                miss(SETTLE_KIND, $sformatf("settling edge %0d gives rst_int_n %b", edges, rst_int_n));
            if (done !== expected_done)
                miss(DONE_KIND, $sformatf("%s gives %b", place, done));
            if (holding && code !== held_code)
                miss(HOLD_KIND, $sformatf("%s gives %0d after %0d", place, code, held_code));
            if (!busy && expected_done && !holding) begin
                held_code = code;
                holding   = 1'b1;
            end
            if (busy && index < DONE_EDGE - 1
                    && chop !== CHOP_PATTERN[3 - (index + 1) % 4])
                miss(CHOP_KIND, $sformatf("%s sends %b", place, chop));
            if (!busy && chop !== CHOP_PATTERN[3])
                miss(CHOP_KIND, $sformatf("%s sends %b", place, chop));

            // The model moves its chop in the window after the edge
            if (busy) begin
                #(WINDOW_NS);
                if (dut.analog.chop !== CHOP_PATTERN[3 - index % 4])
                    miss(APPLIED_KIND, $sformatf("conversion cycle %0d applies %b", index, dut.analog.chop));
            end
        end
    end

    task automatic report_edges(input string label);
        foreach (misses[kind]) begin
            check(label, kind_names[kind], misses[kind] == 0,
                  $sformatf("missed at %0d edges, first %s", misses[kind], first_miss[kind]));
            misses[kind] = 0;
        end
    endtask

    // ------------------------------------------------------------------------
    // One conversion
    // ------------------------------------------------------------------------
    // Starts at a falling edge and drives the inputs only at falling edges.
    // The test pin is inverted within the conversion and while idle, and
    // start is seen high again at the edges listed in restarts, counted from
    // the start edge. A start seen in the settling is held, so the edges are
    // counted once the reference has taken it. Icarus 13 crashes on a queue
    // passed to a task, so restarts is a module queue.
    int restarts [$];

    task automatic convert(input string label, input real temperature_c,
                           input logic test_level, input real ratio,
                           input real offset_v, output int result);
        int waited;
        dut.analog.temperature_c = temperature_c;
        dut.analog.ota_offset_v  = offset_v;
        dut.analog.vtn_v         = (1.0 - ratio) * TEST_SPAN_V;
        dut.analog.vtp_v         = dut.analog.vtn_v + ratio * TEST_SPAN_V / BANK_RATIO;

        @(negedge clk);
        start = 1'b1;
        test  = test_level;
        @(negedge clk);
        start = 1'b0;
        waited = 0;
        while (!busy && waited <= SETTLE) begin
            @(negedge clk);
            waited++;
        end
        check(label, "start taken", busy, $sformatf("not taken after %0d edges", waited));

        for (int edge_index = 1; edge_index <= DONE_EDGE + HOLD_EDGES; edge_index++) begin
            @(negedge clk);
            start = 1'b0;
            foreach (restarts[k])
                if (restarts[k] == edge_index + 1)
                    start = 1'b1;
            if (edge_index == 60 || edge_index == DONE_EDGE + 10)
                test = ~test;

            if (edge_index == DONE_EDGE) begin
                result = code;
                check(label, "model count valid at done", dut.analog.expected_valid === 1'b1,
                      $sformatf("valid %b", dut.analog.expected_valid));
                check(label, "code matches the model count", code === 14'(dut.analog.expected_code),
                      $sformatf("code %0d against %0d", code, dut.analog.expected_code));
            end
        end
        report_edges(label);
    endtask

    // ------------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------------
    string params;
    real   temperatures [] = '{-20.0, 0.0, 50.0, 85.0};
    real   ratios       [] = '{0.25, 0.75};
    int    seen_edges [] = '{SETTLE, SETTLE + 1};
    int    reference;
    int    result;

    // rst_n asserted for two cycles between falling edges, and released so
    // that the next convert raises start for rising edge seen_edge after it
    task automatic restart_logic(input int seen_edge);
        @(negedge clk);
        #1000 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #1000 rst_n = 1'b1;
        repeat (seen_edge - 2) @(negedge clk);
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "logic_tb: no +params=FILE");
        dut.analog.load(params);
        dut.analog.noise_seed = 0;

        rst_n = 1'b0;
        start = 1'b0;
        test  = 1'b0;
        #12000 rst_n = 1'b1;
        monitoring = 1'b1;

        // Typical temperature twice, the first start seen at the first edge
        // after rst_n and held through the settling
        convert("27 C", 27.0, 1'b0, 0.0, 0.0, reference);
        check("27 C", "start taken at the first edge after the settling",
              start_edges[0] == SETTLE + 1, $sformatf("taken at edge %0d", start_edges[0]));
        convert("27 C again", 27.0, 1'b0, 0.0, 0.0, result);
        check("27 C again", "same code as the first conversion", result == reference,
              $sformatf("code %0d against %0d", result, reference));

        // Start seen at the last settling edge and at the first edge after
        // it, both taken at edge SETTLE + 1
        foreach (seen_edges[k]) begin
            string label;
            label = $sformatf("27 C after rst_n, start seen at edge %0d", seen_edges[k]);
            restart_logic(seen_edges[k]);
            convert(label, 27.0, 1'b0, 0.0, 0.0, result);
            check(label, "start taken at the first edge after the settling",
                  start_edges[$] == SETTLE + 1, $sformatf("taken at edge %0d", start_edges[$]));
            check(label, "same code as the first conversion", result == reference,
                  $sformatf("code %0d against %0d", result, reference));
        end

        // Temperature range
        foreach (temperatures[k])
            convert($sformatf("%0.0f C", temperatures[k]), temperatures[k], 1'b0, 0.0, 0.0, result);

        // Test mode at two ratios
        foreach (ratios[k]) begin
            string label;
            label = $sformatf("test ratio %0.2f", ratios[k]);
            convert(label, 27.0, 1'b1, ratios[k], 0.0, result);
            check(label, "code near ratio times full scale",
                  result - ratios[k] * FULL_SCALE <= RATIO_LSB
                  && ratios[k] * FULL_SCALE - result <= RATIO_LSB,
                  $sformatf("code %0d against %0.0f", result, ratios[k] * FULL_SCALE));
        end

        // Start again early, in the run and on the edge before done
        restarts = '{8, 100, DONE_EDGE - 1};
        convert("27 C restarted", 27.0, 1'b0, 0.0, 0.0, result);
        restarts.delete();
        check("27 C restarted", "same code as without the restarts", result == reference,
              $sformatf("code %0d against %0d", result, reference));

        // OTA offset cancelled by the chop
        convert("27 C at 10 mV offset", 27.0, 1'b0, 0.0, 0.010, result);
        check("27 C at 10 mV offset", "code within 1 LSB of the code without offset",
              result - reference <= OFFSET_LSB && reference - result <= OFFSET_LSB,
              $sformatf("code %0d against %0d", result, reference));

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        repeat (MAX_EDGES) @(posedge clk);
        $fatal(1, "logic_tb: no end within %0d cycles", MAX_EDGES);
    end

endmodule

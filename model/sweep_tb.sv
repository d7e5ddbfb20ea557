// ============================================================================
// sweep_tb.sv  model conversions over a temperature list
// ============================================================================

`timescale 1ns / 1ps

module sweep_tb;

    localparam real CLOCK_NS     = 10000.0;
    localparam int  CYCLE_LIMIT  = 400;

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

    string       params;
    real         first_c;
    real         last_c;
    real         step_c;
    real         temperature_c;
    int          seed;
    int          runs;
    int          cycles;
    bit          show_range;

    scitherm_model dut (.*);

    bench_clock #(.PERIOD_NS(CLOCK_NS)) clock (.clk(clk));

    // One conversion: start seen at a rising edge, code read after done,
    // which must rise exactly CYCLES edges after the start edge
    task automatic convert(output int result);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        do begin
            @(posedge clk);
            #1;
            cycles = cycles + 1;
            if (cycles > CYCLE_LIMIT)
                $fatal(1, "sweep_tb: no done within %0d cycles", CYCLE_LIMIT);
        end while (done !== 1'b1);
        if (cycles != dut.logic_core.CYCLES)
            $fatal(1, "sweep_tb: done %0d edges after the start edge, not %0d",
                   cycles, dut.logic_core.CYCLES);
        if (!dut.analog.expected_valid || dut.analog.expected_code != code)
            $fatal(1, "sweep_tb: logic code %0d against the model's own %0d",
                   code, dut.analog.expected_code);
        result = code;
    endtask

    // Sweep from first_c to last_c, or runs repeats of first_c with the
    // sampling noise drawn from the seed
    initial begin : sweep
        int result;

        if (!$value$plusargs("params=%s", params))
            $fatal(1, "sweep_tb: no +params=FILE");
        if (!$value$plusargs("first=%f", first_c) || !$value$plusargs("last=%f", last_c)
                || !$value$plusargs("step=%f", step_c) || step_c <= 0.0)
            $fatal(1, "sweep_tb: needs +first, +last and a positive +step");
        if (!$value$plusargs("seed=%d", seed))
            seed = 0;
        if (!$value$plusargs("runs=%d", runs))
            runs = 1;
        show_range = $test$plusargs("range");
        dut.analog.load(params);
        dut.analog.noise_seed = seed;
        dut.analog.vtp_v = 0.0;
        dut.analog.vtn_v = 0.0;

        test  = 1'b0;
        start = 1'b0;
        rst_n = 1'b0;
        #12000 rst_n = 1'b1;

        // Settling after rst_n, so the first start is taken as it is seen
        repeat (dut.logic_core.SETTLE_CYCLES) @(posedge clk);

        for (int index = 0; first_c + index * step_c <= last_c + 1e-9; index++) begin
            temperature_c = first_c + index * step_c;
            dut.analog.temperature_c = temperature_c;
            for (int run = 0; run < runs; run++) begin
                convert(result);
                $display("sweep %.4f %0d", temperature_c, result);
                if (show_range)
                    $display("range %.4f %.6f %.6f", temperature_c,
                             dut.analog.x2_low, dut.analog.x2_high);
            end
        end
        $finish;
    end

endmodule

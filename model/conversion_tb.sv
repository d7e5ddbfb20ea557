// ============================================================================
// conversion_tb.sv  one model conversion with the logic
// ============================================================================

`timescale 1ns / 1ps

module conversion_tb;

    localparam real CLOCK_NS   = 10000.0;
    localparam int  MAX_CYCLES = 400;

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
    real         temperature_c;
    int          cycle;

    scitherm_model dut (.*);

    // Stimulus of the transistor conversion: first rising edge at 5 us,
    // reset released at 12 us, start seen at the edge of 25 us
    bench_clock #(.PERIOD_NS(CLOCK_NS)) clock (.clk(clk));

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "conversion_tb: no +params=FILE");
        if (!$value$plusargs("temp_c=%f", temperature_c))
            $fatal(1, "conversion_tb: no +temp_c=VALUE");
        if (!$value$plusargs("test=%b", test))
            test = 1'b0;
        dut.analog.load(params);
        dut.analog.temperature_c = temperature_c;
        dut.analog.vtp_v = 0.0;
        dut.analog.vtn_v = 0.0;
        if (test) begin
            if (!$value$plusargs("vtp=%f", dut.analog.vtp_v) || !$value$plusargs("vtn=%f", dut.analog.vtn_v))
                $fatal(1, "conversion_tb: test mode needs +vtp and +vtn");
        end
        void'($value$plusargs("noise_seed=%d", dut.analog.noise_seed));

        rst_n = 1'b0;
        start = 1'b0;
        #12000 rst_n = 1'b1;
        #6000  start = 1'b1;
        #10000 start = 1'b0;
    end

    // Registered bits, one line an edge
    always @(posedge clk) begin
        cycle <= cycle + 1;
        #1 $display("bit %0d %0d", cycle, bitstream);
    end

    initial begin
        cycle = 1;
        wait (done === 1'b1);
        #1;
        $display("code = %0d", code);
        $display("expected_code = %0d", dut.analog.expected_code);
        $display("expected_valid = %0d", dut.analog.expected_valid);
        $finish;
    end

    initial begin
        #(CLOCK_NS * MAX_CYCLES);
        $fatal(1, "conversion_tb: no done within %0d cycles", MAX_CYCLES);
    end

endmodule

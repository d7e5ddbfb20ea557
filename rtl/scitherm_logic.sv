// ============================================================================
// scitherm_logic.sv  conversion control and CoI decimation filter
// ============================================================================

`timescale 1ns / 1ps

module scitherm_logic #(
    parameter int CYCLES        = 160,
    parameter int SETTLE_CYCLES = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        test,
    input  logic        bs,
    output logic        chop,
    output logic        rst_int_n,
    output logic        test_q,
    output logic        bitstream,
    output logic        done,
    output logic [13:0] code
);

    localparam int COUNT_BITS  = $clog2(CYCLES + 2);
    localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);

    // Sequencer states
    typedef enum logic [1:0] {
        SETTLE = 2'd0,
        IDLE   = 2'd1,
        RUN    = 2'd2
    } state_t;

    state_t                 state;
    logic                   reset_hold;
    logic                   start_held;
    logic [COUNT_BITS-1:0]  count;
    logic [SETTLE_BITS-1:0] settle_count;
    logic [7:0]             acc1;
    logic [13:0]            acc2;
    logic [1:0]             chop_phase;

    // Chop pattern + - - + over each group of four cycles. Each rising edge
    // sends the sign of the cycle after the one that it starts: the clock
    // generator samples it in phi1 and applies it after the next rising
    // edge, once phi2 is low, so the sign never moves near a clock edge.
    // Idle edges send the sign of the first cycle.
    function automatic logic chop_sign(input logic [1:0] phase);
        return (phase == 2'd1) || (phase == 2'd2);
    endfunction

    // The integrators stay in reset while idle, with the OTA outputs shorted
    // and its switched-capacitor CMFB clocked, so the common mode is held as
    // long as the clock runs. The reset is active low, so a logic output
    // still at zero (before the first evaluation, or unpowered) holds the
    // analog loop in reset.
    //
    // The CMFB has no DC path and removes about a fifth of a common-mode
    // error a clocked cycle, so after rst_n the first SETTLE_CYCLES rising
    // edges only settle it (a 0.3 V error to about 10 mV). A start seen at
    // one of them is held and taken at edge SETTLE_CYCLES + 1, the first
    // that a start may use. A clock stopped while idle gets no settling.
    assign rst_int_n = ~reset_hold & rst_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            count        <= '0;
            settle_count <= '0;
            start_held   <= 1'b0;
            acc1         <= '0;
            acc2         <= '0;
            chop_phase   <= 2'd0;
            chop         <= 1'b0;
            reset_hold   <= 1'b1;
            test_q       <= 1'b0;
            bitstream    <= 1'b0;
            done         <= 1'b0;
            code         <= '0;
        end else begin
            bitstream    <= bs;

            case (state)
                SETTLE: begin
                    test_q <= test;
                    if (start)
                        start_held <= 1'b1;
                    if (settle_count == SETTLE_BITS'(SETTLE_CYCLES - 1))
                        state        <= IDLE;
                    else
                        settle_count <= settle_count + 1'b1;
                end

                // The start edge releases the reset, and the cycle that it
                // begins is the first of CYCLES integrations. The bit of
                // the idle cycle before it is not accumulated. test_q
                // follows test until then, so that the test multiplexer and
                // the front end have settled before the first sample.
                IDLE: begin
                    test_q <= test;
                    if (start || start_held) begin
                        state        <= RUN;
                        start_held   <= 1'b0;
                        reset_hold   <= 1'b0;
                        done         <= 1'b0;
                        acc1         <= '0;
                        acc2         <= '0;
                        count        <= '0;
                        chop_phase   <= 2'd2;
                        chop         <= chop_sign(2'd1);
                    end
                end

                // Edges 1 to CYCLES accumulate
                RUN: begin
                    acc1         <= acc1 + 8'(bs);
                    acc2         <= acc2 + 14'(acc1) + 14'(bs);
                    count        <= count + 1'b1;
                    chop_phase   <= chop_phase + 2'd1;
                    chop         <= chop_sign(chop_phase);
                    if (count == COUNT_BITS'(CYCLES - 1)) begin
                        state        <= IDLE;
                        reset_hold   <= 1'b1;
                        done         <= 1'b1;
                        code         <= acc2 + 14'(acc1) + 14'(bs);
                        chop         <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

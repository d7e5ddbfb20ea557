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
        IDLE  = 2'd0,
        RESET = 2'd1,
        RUN   = 2'd2
    } state_t;

    state_t                state;
    logic                  reset_hold;
    logic [COUNT_BITS-1:0] count;
    logic [SETTLE_BITS-1:0] settle_count;
    logic [7:0]            acc1;
    logic [13:0]           acc2;
    logic [1:0]            chop_phase;

    // Chop pattern + - - + over each group of four cycles. Each rising edge
    // sends the sign of the cycle after the one that it starts: the clock
    // generator samples it in phi1 and applies it after the next rising
    // edge, once phi2 is low, so the sign never moves near a clock edge.
    function automatic logic chop_sign(input logic [1:0] phase);
        return (phase == 2'd1) || (phase == 2'd2);
    endfunction

    // The integrators stay in reset while idle, with the OTA outputs shorted
    // and its switched-capacitor CMFB clocked, so the common mode is held as
    // long as the clock runs. The reset is active low, so a logic output
    // still at zero (before the first evaluation, or unpowered) holds the
    // analog loop in reset.
    //
    // Every conversion keeps the reset for SETTLE_CYCLES clocked cycles after
    // its start, because the clock may have stopped while idle, or the
    // supplies may just have come up. The CMFB settles only while clocked and
    // removes about a fifth of a common-mode error a cycle, so 16 cycles take
    // a 0.3 V error to about 10 mV.
    assign rst_int_n = ~reset_hold & rst_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            count        <= '0;
            settle_count <= '0;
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
                IDLE: begin
                    if (start) begin
                        state        <= RESET;
                        test_q       <= test;
                        done         <= 1'b0;
                        acc1         <= '0;
                        acc2         <= '0;
                        count        <= '0;
                        settle_count <= '0;
                        chop_phase   <= 2'd1;
                        chop         <= chop_sign(2'd0);
                    end
                end

                // Edge SETTLE_CYCLES ends the reset. Its strobe saw a
                // cleared sum, so the bit registered here is dropped.
                RESET: begin
                    if (settle_count == SETTLE_BITS'(SETTLE_CYCLES - 1)) begin
                        state        <= RUN;
                        reset_hold   <= 1'b0;
                        chop_phase   <= chop_phase + 2'd1;
                        chop         <= chop_sign(chop_phase);
                    end else begin
                        settle_count <= settle_count + 1'b1;
                    end
                end

                // Edges SETTLE_CYCLES + 1 to SETTLE_CYCLES + CYCLES accumulate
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

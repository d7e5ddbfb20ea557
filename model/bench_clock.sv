// ============================================================================
// bench_clock.sv  conversion clock of the model testbenches
// ============================================================================

`timescale 1ns / 1ps

// Low for the first half period, so the first rising edge comes at half a
// period, as in the transistor conversion deck
module bench_clock #(
    parameter real PERIOD_NS = 10000.0
) (
    output logic clk
);

    initial begin
        clk = 1'b0;
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

endmodule

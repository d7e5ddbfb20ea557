// ============================================================================
// scitherm_model.sv  model of the whole sensor with its logic
// ============================================================================

`timescale 1ns / 1ps

module scitherm_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        test,
    output logic        bs,
    output logic        chop,
    output logic        rst_int_n,
    output logic        test_q,
    output logic        bitstream,
    output logic        done,
    output logic [13:0] code
);

    scitherm_analog analog (
        .clk       (clk),
        .rst_int_n (rst_int_n),
        .chop_in   (chop),
        .test_q    (test_q),
        .bs        (bs)
    );

    scitherm_logic logic_core (.*);

endmodule

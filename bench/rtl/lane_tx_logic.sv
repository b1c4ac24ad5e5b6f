// ---------------------------------------------------------------------------
// lane_tx_logic.sv    PRBS7 generator and serialiser for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module lane_tx_logic #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic        clk250,
    input  logic        clk125,
    input  logic        reset,
    output logic [15:0] data
);

    logic [31:0] word;

    prbs7_gen source (
        .clock  (clk125),
        .reset  (reset),
        .enable (1'b1),
        .seed   (SEED),
        .word   (word)
    );

    ser_32to16 serialiser (
        .clk250 (clk250),
        .clk125 (clk125),
        .reset  (reset),
        .word   (word),
        .half   (data)
    );

endmodule

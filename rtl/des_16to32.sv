// ---------------------------------------------------------------------------
// des_16to32.sv    16-bit halves to 32-bit word on the word clock
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module des_16to32 (
    input  logic        clk250,
    input  logic        clk125,
    input  logic        reset,
    input  logic [15:0] half,
    input  logic        half_valid,
    output logic [31:0] word,
    output logic        word_valid
);

    // One phase detector for each four bits of the word, as in ser_32to16
    localparam int GROUPS = 8;

    logic              reset_local;
    logic [GROUPS-1:0] word_toggle;
    logic [GROUPS-1:0] toggle_seen;
    logic [GROUPS-1:0] phase;
    logic [15:0]       earlier;
    logic              earlier_valid;

    reset_sync release_250 (.clock(clk250), .reset(reset), .reset_out(reset_local));

    // Word clock phase
    // Built as in ser_32to16. word changes at the clk250 rise in the middle of
    // the word period, so it is stable for 4 ns either side of the clk125 rise.
    (* keep *)
    always_ff @(posedge clk125 or posedge reset_local)
        if (reset_local) word_toggle <= '0;
        else             word_toggle <= ~word_toggle;

    (* keep *)
    always_ff @(posedge clk250 or posedge reset_local)
        if (reset_local) toggle_seen <= '0;
        else             toggle_seen <= word_toggle;

    assign phase = word_toggle ^ toggle_seen;

    // Pairing, earlier half in bits 0..15
    always_ff @(posedge clk250 or posedge reset_local)
        if (reset_local) begin
            earlier       <= '0;
            earlier_valid <= 1'b0;
            word          <= '0;
            word_valid    <= 1'b0;
        end else begin
            earlier       <= half;
            earlier_valid <= half_valid;
            for (int bit_index = 0; bit_index < 32; bit_index++)
                if (phase[bit_index / 4]) word[bit_index] <= bit_index < 16 ? earlier[bit_index] : half[bit_index - 16];
            if (phase[0]) word_valid <= half_valid & earlier_valid;
        end

endmodule

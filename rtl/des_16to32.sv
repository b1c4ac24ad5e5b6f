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

    logic        reset_local;
    logic        word_toggle;
    logic        toggle_seen;
    logic        phase;
    logic [15:0] earlier;
    logic        earlier_valid;

    reset_sync release_250 (.clock(clk250), .reset(reset), .reset_out(reset_local));

    // Word clock phase
    // Built as in ser_32to16. word changes at the clk250 rise in the middle of
    // the word period, so it is stable for 4 ns either side of the clk125 rise.
    always_ff @(posedge clk125 or posedge reset_local)
        if (reset_local) word_toggle <= 1'b0;
        else             word_toggle <= ~word_toggle;

    always_ff @(posedge clk250 or posedge reset_local)
        if (reset_local) toggle_seen <= 1'b0;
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
            if (phase) begin
                word       <= {half, earlier};
                word_valid <= half_valid & earlier_valid;
            end
        end

endmodule

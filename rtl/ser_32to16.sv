// ---------------------------------------------------------------------------
// ser_32to16.sv    32-bit word to 16-bit halves at 250 MHz
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module ser_32to16 (
    input  logic        clk250,
    input  logic        clk125,
    input  logic        reset,
    input  logic [31:0] word,
    output logic [15:0] half
);

    logic        reset_local;
    logic        word_toggle;
    logic        toggle_seen;
    logic        phase;
    logic [15:0] upper;

    reset_sync release_250 (.clock(clk250), .reset(reset), .reset_out(reset_local));

    // Word clock phase
    // word_toggle turns at every clk125 rise and toggle_seen follows it at the
    // next clk250 rise, so the two differ only at the clk250 rise in the
    // middle of the word period. Both clocks come from one divider chain, so
    // every path here is a full 4 ns cycle of clk250 between rising edges.
    always_ff @(posedge clk125 or posedge reset_local)
        if (reset_local) word_toggle <= 1'b0;
        else             word_toggle <= ~word_toggle;

    always_ff @(posedge clk250 or posedge reset_local)
        if (reset_local) toggle_seen <= 1'b0;
        else             toggle_seen <= word_toggle;

    assign phase = word_toggle ^ toggle_seen;

    // Halves, bits 0..15 first
    always_ff @(posedge clk250 or posedge reset_local)
        if (reset_local) begin
            half  <= '0;
            upper <= '0;
        end else if (phase) begin
            half  <= word[15:0];
            upper <= word[31:16];
        end else begin
            half  <= upper;
        end

endmodule

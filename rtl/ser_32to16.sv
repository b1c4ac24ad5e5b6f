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

    // The phase detector is built once for each pair of bits, so that each
    // copy drives four registers across the clk125 to clk250 crossing.
    localparam int GROUPS = 8;

    logic              reset_local;
    logic [GROUPS-1:0] word_toggle;
    logic [GROUPS-1:0] toggle_seen;
    logic [GROUPS-1:0] phase;
    logic [15:0]       upper;

    reset_sync release_250 (.clock(clk250), .reset(reset), .reset_out(reset_local));

    // Word clock phase
    // word_toggle turns at every clk125 rise and toggle_seen follows it at the
    // next clk250 rise, so the two differ only at the clk250 rise in the
    // middle of the word period. Both clocks come from one divider chain, so
    // every path here is a full 4 ns cycle of clk250 between rising edges.
    // The copies are kept, or synthesis would merge them back into one.
    (* keep *)
    always_ff @(posedge clk125 or posedge reset_local)
        if (reset_local) word_toggle <= '0;
        else             word_toggle <= ~word_toggle;

    (* keep *)
    always_ff @(posedge clk250 or posedge reset_local)
        if (reset_local) toggle_seen <= '0;
        else             toggle_seen <= word_toggle;

    assign phase = word_toggle ^ toggle_seen;

    // Halves, bits 0..15 first
    always_ff @(posedge clk250 or posedge reset_local)
        if (reset_local) begin
            half  <= '0;
            upper <= '0;
        end else begin
            for (int bit_index = 0; bit_index < 16; bit_index++) begin
                if (phase[bit_index / 2]) begin
                    half[bit_index]  <= word[bit_index];
                    upper[bit_index] <= word[16 + bit_index];
                end else begin
                    half[bit_index]  <= upper[bit_index];
                end
            end
        end

endmodule

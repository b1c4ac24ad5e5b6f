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
    logic        phase;
    logic [15:0] upper;

    reset_sync release_250 (.clock(clk250), .reset(reset), .reset_out(reset_local));

    // Word clock phase
    // clk125 is sampled on the falling edge of clk250, half a cycle away from
    // the edges the two clocks share, so a divider delay or bridge skew of up
    // to 2 ns between them is harmless. phase is then high at the clk250
    // rising edge in the middle of the word period, where word is taken 4 ns
    // from either of its changes.
    always_ff @(negedge clk250 or posedge reset_local)
        if (reset_local) phase <= 1'b0;
        else             phase <= clk125;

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

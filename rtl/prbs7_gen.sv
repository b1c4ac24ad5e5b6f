// ---------------------------------------------------------------------------
// prbs7_gen.sv    PRBS7 word generator, 32 serial bits a clock
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module prbs7_gen (
    input  logic        clock,
    input  logic        reset,
    input  logic        enable,
    input  logic [6:0]  seed,
    output logic [31:0] word
);

    // Offsets of each word bit
    // x^7 + x + 1 is run as b[n] = b[n-6] ^ b[n-7]. With state[k] = b[n-7+k],
    // TAPS[7*j +: 7] marks the state bits whose XOR is b[n+j]. Word bit j
    // leaves the select at serial position j of the word.
    function automatic logic [7*32-1:0] offsets();
        logic [7*39-1:0] taps;
        taps = '0;
        for (int k = 0; k < 7; k++) taps[7*k + k] = 1'b1;
        for (int i = 7; i < 39; i++) taps[7*i +: 7] = taps[7*(i - 6) +: 7] ^ taps[7*(i - 7) +: 7];
        return taps[7*39-1:7*7];
    endfunction

    localparam logic [7*32-1:0] TAPS = offsets();

    logic        started;
    logic [6:0]  state;
    logic [31:0] next;

    // Seed as the seven bits ahead of the first word, seed[6] the latest.
    // It is taken at the first enabled clock after reset. An all-zero seed
    // would stall the register, so all ones are sent from it instead.
    assign state = started      ? word[31:25]
                 : (seed == '0) ? 7'h7f
                 :                seed;

    for (genvar j = 0; j < 32; j++) begin : serial
        assign next[j] = ^(state & TAPS[7*j +: 7]);
    end

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            started <= 1'b0;
            word    <= '0;
        end else if (enable) begin
            started <= 1'b1;
            word    <= next;
        end

endmodule

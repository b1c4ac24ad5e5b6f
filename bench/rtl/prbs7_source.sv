// ---------------------------------------------------------------------------
// prbs7_source.sv    PRBS7 word source for benches
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module prbs7_source #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic        clock,
    input  logic        reset,
    output logic [31:0] word
);

    // history[k] is serial bit n-7+k, so history[6] is the latest bit sent.
    logic [6:0] history;

    // Next 32 serial bits, b[n] = b[n-6] ^ b[n-7]
    function automatic logic [38:0] extend(input logic [6:0] last);
        logic [38:0] bits;
        bits[6:0] = last;
        for (int i = 7; i < 39; i++) bits[i] = bits[i - 6] ^ bits[i - 7];
        return bits;
    endfunction

    logic [38:0] stream;
    assign stream = extend(history);

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            history <= SEED;
            word    <= '0;
        end else begin
            history <= stream[38:32];
            word    <= stream[38:7];
        end

endmodule

// ---------------------------------------------------------------------------
// tb_check.sv    prbs7_chk on clean, flipped and foreign streams
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

// ----------------------------------------------------------------------------
// Word stream from a serial pattern
// ----------------------------------------------------------------------------
// KIND 0 is PRBS7 with b[n] = b[n-6] ^ b[n-7], 1 is the mirror PRBS7 with
// b[n] = b[n-1] ^ b[n-7], 2 is PRBS9 with b[n] = b[n-5] ^ b[n-9], 3 is all
// zeros and 4 is alternating ones and zeros. The stream starts ROTATION bits
// in, and every word listed in FLIPS has bit FLIP_BIT inverted.
module stream_case #(
    parameter      NAME     = "case",
    parameter int  KIND     = 0,
    parameter int  ROTATION = 0,
    parameter int  GAPS     = 0,
    parameter int  FLIPS    = 0
) (
    input  logic clk125,
    input  logic reset
);

    localparam int WORDS = 300;

    logic        pattern [0:WORDS * 32 + 63];
    logic [31:0] word;
    logic        valid, locked;
    logic [31:0] bits, errors_even, errors_odd;
    int          index = 0, cycle = 0;

    initial begin : make_pattern
        logic [8:0] history;
        history = 9'h1ab;
        for (int n = 0; n < WORDS * 32 + 64; n++) begin
            case (KIND)
                0:       pattern[n] = history[3] ^ history[2];
                1:       pattern[n] = history[8] ^ history[2];
                2:       pattern[n] = history[4] ^ history[0];
                3:       pattern[n] = 1'b0;
                default: pattern[n] = n[0];
            endcase
            history = {pattern[n], history[8:1]};
        end
    end

    // Flipped bits, spread over positions 0, 31 and the middle of a word
    function automatic logic [31:0] flips(input int k);
        logic [31:0] mask;
        mask = '0;
        if (FLIPS) begin
            if (k == 40)  mask[0]  = 1'b1;
            if (k == 41)  mask[31] = 1'b1;
            if (k == 60)  mask[17] = 1'b1;
            if (k == 100) begin mask[3] = 1'b1; mask[4] = 1'b1; end
            if (k == 150) begin mask[9] = 1'b1; mask[25] = 1'b1; end
            if (k == 299) mask[30] = 1'b1;
        end
        return mask;
    endfunction

    function automatic logic [31:0] pick(input int k);
        logic [31:0] bits;
        for (int i = 0; i < 32; i++) bits[i] = pattern[ROTATION + 32 * k + i];
        return bits ^ flips(k);
    endfunction

    // Every third word held invalid when GAPS is set, carrying junk
    always @(posedge clk125 or posedge reset)
        if (reset) begin
            word  <= '0;
            valid <= 1'b0;
        end else begin
            cycle <= cycle + 1;
            if (index < WORDS && !(GAPS && cycle % 3 == 2)) begin
                word  <= pick(index);
                valid <= 1'b1;
                index <= index + 1;
            end else begin
                word  <= 32'hdead_beef;
                valid <= 1'b0;
            end
        end

    prbs7_chk check (.clock(clk125), .reset(reset), .clear(1'b0), .valid(valid), .word(word),
                     .locked(locked), .bits(bits), .errors_even(errors_even), .errors_odd(errors_odd));

    final $display("%0s bits=%0d errors=%0d locked=%0d", NAME, bits, errors_even + errors_odd, locked);

endmodule

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------
module tb_check;

    logic clk125 = 0, reset = 0;

    always #4000 clk125 = ~clk125;

    initial begin
        #1     reset = 1;
        #17999 reset = 0;
        #(400 * 8000) $finish;
    end

    stream_case #(.NAME("check case=clean"),     .KIND(0), .ROTATION(0))              clean     (.clk125(clk125), .reset(reset));
    stream_case #(.NAME("check case=rotated"),   .KIND(0), .ROTATION(11))             rotated   (.clk125(clk125), .reset(reset));
    stream_case #(.NAME("check case=gaps"),      .KIND(0), .ROTATION(23), .GAPS(1))   gaps      (.clk125(clk125), .reset(reset));
    stream_case #(.NAME("check case=flipped"),   .KIND(0), .ROTATION(3),  .FLIPS(1))  flipped   (.clk125(clk125), .reset(reset));
    stream_case #(.NAME("check case=mirror"),    .KIND(1))                            mirror    (.clk125(clk125), .reset(reset));
    stream_case #(.NAME("check case=prbs9"),     .KIND(2))                            prbs9     (.clk125(clk125), .reset(reset));
    stream_case #(.NAME("check case=zeros"),     .KIND(3))                            zeros     (.clk125(clk125), .reset(reset));
    stream_case #(.NAME("check case=alternate"), .KIND(4))                            alternate (.clk125(clk125), .reset(reset));

endmodule

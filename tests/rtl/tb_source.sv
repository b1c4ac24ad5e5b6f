// ---------------------------------------------------------------------------
// tb_source.sv    prbs7_gen against a serial PRBS7 reference
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

// ----------------------------------------------------------------------------
// One seed
// ----------------------------------------------------------------------------
module source_case #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic clk125,
    input  logic reset
);

    logic [31:0] word;
    logic [6:0]  reference;
    logic        serial [0:253];
    int          words = 0, compared = 0, mismatches = 0, ones = 0, period = 0;

    prbs7_gen source (.clock(clk125), .reset(reset), .enable(1'b1), .seed(SEED), .word(word));

    // Serial reference, one bit at a time, b[n] = b[n-6] ^ b[n-7]
    initial reference = SEED;

    always @(negedge clk125) if (!reset && words < 200) begin
        for (int i = 0; i < 32; i++) begin : serial_step
            logic expected;
            expected  = reference[1] ^ reference[0];
            reference = {expected, reference[6:1]};
            if (word[i] != expected) mismatches++;
            if (compared < 254) serial[compared] = word[i];
            compared++;
        end
        words++;
    end

    // Period and balance of the first 254 bits sent
    final begin
        for (int n = 0; n < 127; n++) ones += serial[n];
        for (int p = 126; p >= 1; p--) begin : periods
            bit repeats;
            repeats = 1;
            for (int n = 0; n < 127; n++) if (serial[n] != serial[n + p]) repeats = 0;
            if (repeats) period = p;
        end
        if (period == 0) period = 127;
        $display("source seed=%0d words=%0d bits=%0d mismatches=%0d ones=%0d period=%0d",
                 SEED, words, compared, mismatches, ones, period);
    end

endmodule

// ----------------------------------------------------------------------------
// Seeds
// ----------------------------------------------------------------------------
module tb_source;

    logic clk125 = 0, reset = 0;

    always #4000 clk125 = ~clk125;

    initial begin
        #1     reset = 1;
        #17999 reset = 0;
        #(220 * 8000) $finish;
    end

    source_case #(.SEED(7'h7f)) all_ones (.clk125(clk125), .reset(reset));
    source_case #(.SEED(7'h01)) single   (.clk125(clk125), .reset(reset));
    source_case #(.SEED(7'h35)) mixed    (.clk125(clk125), .reset(reset));

endmodule

// ---------------------------------------------------------------------------
// prbs_bench.sv    prbs7_gen against a serial PRBS7 reference
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module prbs_bench;

    localparam int WORDS      = 127;
    localparam int PAUSE_WORD = 60;      // enable held low for PAUSE_CLOCKS after this word
    localparam int PAUSE      = 3;
    localparam int EVEN_WORD  = 40;      // checker sees one flipped bit in each of these words
    localparam int EVEN_BIT   = 10;
    localparam int ODD_WORD   = 90;
    localparam int ODD_BIT    = 23;

    logic        clock = 0, reset = 0, enable = 0;
    logic [6:0]  seed, reference;
    logic [31:0] word, held, flip = '0, received;
    logic        stepped = 0, valid = 0;
    int          words = 0, compared = 0, mismatches = 0, hold_changes = 0, pause = 0;

    logic        locked;
    logic [31:0] checked, errors_even, errors_odd;

    prbs7_gen generator (.clock(clock), .reset(reset), .enable(enable), .seed(seed), .word(word));

    assign received = word ^ flip;

    prbs7_chk check (.clock(clock), .reset(reset), .clear(1'b0), .valid(valid), .word(received),
                   .locked(locked), .bits(checked), .errors_even(errors_even),
                   .errors_odd(errors_odd));

    always #4000 clock = ~clock;

    // Seed of the generator and of the reference
    initial begin : seeds
        int value;
        seed = 7'h35;
        if ($value$plusargs("seed=%d", value)) seed = value[6:0];
        reference = seed;
        if ($value$plusargs("reference=%d", value)) reference = value[6:0];
    end

    always @(posedge clock) stepped <= enable && !reset;

    // Serial reference, one step a bit, b[n] = b[n-6] ^ b[n-7]
    always @(negedge clock) begin
        flip  = '0;
        valid = 1'b0;
        if (stepped && words < WORDS) begin
            for (int i = 0; i < 32; i++) begin : serial
                logic expected;
                expected  = reference[1] ^ reference[0];
                reference = {expected, reference[6:1]};
                if (word[i] !== expected) mismatches++;
                compared++;
            end
            if ($test$plusargs("words")) $display("word %0d %08h", words, word);
            if (words == EVEN_WORD) flip[EVEN_BIT] = 1'b1;
            if (words == ODD_WORD)  flip[ODD_BIT]  = 1'b1;
            valid = 1'b1;
            words++;
        end else if (!stepped && words > 0 && word !== held) begin
            hold_changes++;
        end
        held = word;

        // Pause, then run to the last word
        if (words == PAUSE_WORD && pause < PAUSE) begin
            enable = 1'b0;
            pause++;
        end else begin
            enable = words < WORDS;
        end
    end

    initial begin
        #1000 reset = 1;
        #9000 reset = 0;
        repeat (WORDS + PAUSE + 8) @(posedge clock);
        #1000;
        $display("mismatches = %0d", mismatches);
        $display("bits = %0d", compared);
        $display("hold_changes = %0d", hold_changes);
        $display("checker_locked = %0d", locked);
        $display("checker_bits = %0d", checked);
        $display("checker_even_errors = %0d", errors_even);
        $display("checker_odd_errors = %0d", errors_odd);
        $finish;
    end

endmodule

// ---------------------------------------------------------------------------
// prbs7_chk.sv    self-synchronising PRBS7 checker of one wire
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module prbs7_chk #(
    parameter int LOCK_BITS  = 32,
    parameter int COUNT_BITS = 32,
    parameter int ERROR_BITS = COUNT_BITS
) (
    input  logic                  clock,
    input  logic                  reset,
    input  logic                  clear,
    input  logic                  valid,
    input  logic [31:0]           word,
    output logic                  locked,
    output logic [COUNT_BITS-1:0] bits,
    output logic [ERROR_BITS-1:0] errors_even,
    output logic [ERROR_BITS-1:0] errors_odd
);

    localparam int RUN_BITS = $clog2(LOCK_BITS + 33);

    // The word logic sits in functions called from the clocked process.
    // Icarus then evaluates it once a word and only on the branch taken,
    // where continuous logic ran on every input change, and the functions'
    // temporaries stay automatic for synthesis.

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    // With state[k] = b[n-7+k], the next 32 bits of b[n] = b[n-6] ^ b[n-7],
    // seven at a time
    function automatic logic [31:0] expected(input logic [6:0] state);
        logic [34:0] ahead;
        ahead[6:0]   = {state[6] ^ state[1] ^ state[0], state[6:1] ^ state[5:0]};
        ahead[13:7]  = {ahead[6] ^ ahead[1] ^ ahead[0], ahead[6:1] ^ ahead[5:0]};
        ahead[20:14] = {ahead[13] ^ ahead[8] ^ ahead[7], ahead[13:8] ^ ahead[12:7]};
        ahead[27:21] = {ahead[20] ^ ahead[15] ^ ahead[14], ahead[20:15] ^ ahead[19:14]};
        ahead[34:28] = {ahead[27] ^ ahead[22] ^ ahead[21], ahead[27:22] ^ ahead[26:21]};
        return ahead[31:0];
    endfunction

    // ------------------------------------------------------------------------
    // Search on received bits
    // ------------------------------------------------------------------------
    // Bit j is good when it matches the received bits 6 and 7 before it and
    // those seven bits are not all zero, since an all-zero history predicts
    // zeros forever. The first word after reset or clear has no history below
    // bit 7. Only a run that reaches the end of a word can lock, so the state
    // kept at lock is seven checked bits, and a run broken inside a word
    // starts again from the good bits above the highest bad one.
    function automatic logic [RUN_BITS-1:0] run_after(input logic [31:0]         word,
                                                      input logic [6:0]          state,
                                                      input logic                loaded,
                                                      input logic [RUN_BITS-1:0] run);
        logic [38:0] stream;
        logic [36:0] pairs;
        logic [34:0] fours;
        logic [31:0] good, above;
        logic [7:0]  nibbles;
        logic [5:0]  tail;
        stream = {word, state};

        // Seven-bit windows from two overlapping windows of four
        pairs = stream[36:0] | stream[37:1];
        fours = pairs[34:0] | pairs[36:2];
        good  = ~(word ^ stream[32:1] ^ stream[31:0]) & (fours[31:0] | fours[34:3])
              & (loaded ? 32'hffff_ffff : 32'hffff_ff80);

        // Good bits from the top down to the highest bad one, first within
        // each nibble and then across the nibbles above
        above = good & ({1'b1, good[31:1]} | 32'h8888_8888);
        above = above & ({2'b11, above[31:2]} | 32'hcccc_cccc);
        nibbles[7] = 1'b1;
        for (int k = 6; k >= 0; k--) nibbles[k] = nibbles[k + 1] & above[4*k + 4];
        for (int k = 0; k < 8; k++) above[4*k +: 4] = above[4*k +: 4] & {4{nibbles[k]}};

        // Length of that run from its thermometer code. Bit b of the length
        // is set where a one sits 2^b places above a zero at the positions
        // that the mask picks.
        tail = {above[0],
                |(above & ~(above << 16) & 32'h0001_0000),
                |(above & ~(above << 8)  & 32'h0100_0100),
                |(above & ~(above << 4)  & 32'h1010_1010),
                |(above & ~(above << 2)  & 32'h4444_4444),
                |(above & ~(above << 1)  & 32'haaaa_aaaa)};
        return tail[5] ? run + RUN_BITS'(32) : RUN_BITS'(tail);
    endfunction

    // Saturating sums. The two half counts go into the low six bits of an
    // error count, their carry goes up the rest, and a carry out of the top
    // saturates the count. Bits go up a word at a time, so the low five bits
    // of the bit count stay clear until it saturates.
    function automatic logic [ERROR_BITS-1:0] add(input logic [ERROR_BITS-1:0] count,
                                                  input logic [3:0] lower, input logic [3:0] upper);
        logic [6:0]            low;
        logic [ERROR_BITS+6:0] sum;
        low = 7'(6'(count)) + 7'(lower) + 7'(upper);
        sum = (((ERROR_BITS + 7)'(count) >> 6) + (ERROR_BITS + 7)'(low[6])) << 6 | (ERROR_BITS + 7)'(low[5:0]);
        return (sum >> ERROR_BITS) != '0 ? '1 : sum[ERROR_BITS-1:0];
    endfunction

    function automatic logic [COUNT_BITS-1:0] add_word(input logic [COUNT_BITS-1:0] count);
        logic [COUNT_BITS-5:0] sum;
        sum = {1'b0, count[COUNT_BITS-1:5]} + 1'b1;
        return sum[COUNT_BITS-5] ? '1 : {sum[COUNT_BITS-6:0], 5'd0};
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    // Before lock, state holds the last seven bits received. From lock on it
    // runs free as the reference, so one flipped bit counts as one error. The
    // error mask is registered, its ones are counted a word clock later in
    // two halves of eight bits per sampler, and both halves are added to the
    // counters the clock after, to keep the reference, the count and the sum
    // out of one path. The counters trail the words by two word clocks.
    logic [6:0]          state;
    logic                loaded;
    logic [RUN_BITS-1:0] run;
    logic [31:0]         difference;
    logic [7:0]          flipped_even, flipped_odd;
    logic                checking, counting;

    assign locked = run >= RUN_BITS'(LOCK_BITS);

    // Mask and counts are data only, used while checking and counting are set
    always_ff @(posedge clock) begin
        if (valid && locked) difference <= word ^ expected(state);
        if (checking) begin
            flipped_even <= {4'($countones(difference & 32'h5555_0000)), 4'($countones(difference & 32'h0000_5555))};
            flipped_odd  <= {4'($countones(difference & 32'haaaa_0000)), 4'($countones(difference & 32'h0000_aaaa))};
        end
    end

    // Reset is taken on the clock like the clear, since the word clock runs
    // through every reset and the synchroniser holds it for two edges after
    // release. The checker's flops then need no asynchronous reset.
    always_ff @(posedge clock)
        if (reset || clear) begin
            state       <= '0;
            loaded      <= 1'b0;
            run         <= '0;
            checking    <= 1'b0;
            counting    <= 1'b0;
            bits        <= '0;
            errors_even <= '0;
            errors_odd  <= '0;
        end else begin
            checking <= valid && locked;
            counting <= checking;
            if (valid && locked) begin
                state <= 7'(expected(state) >> 25);
            end else if (valid) begin
                state  <= word[31:25];
                loaded <= 1'b1;
                run    <= run_after(word, state, loaded, run);
            end

            if (counting) begin
                bits        <= add_word(bits);
                errors_even <= add(errors_even, flipped_even[3:0], flipped_even[7:4]);
                errors_odd  <= add(errors_odd, flipped_odd[3:0], flipped_odd[7:4]);
            end
        end

endmodule

// ---------------------------------------------------------------------------
// prbs7_chk.sv    self-synchronising PRBS7 checker of one wire
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module prbs7_chk #(
    parameter int LOCK_BITS  = 32,
    parameter int COUNT_BITS = 32
) (
    input  logic                  clock,
    input  logic                  reset,
    input  logic                  clear,
    input  logic                  valid,
    input  logic [31:0]           word,
    output logic                  locked,
    output logic [COUNT_BITS-1:0] bits,
    output logic [COUNT_BITS-1:0] errors_even,
    output logic [COUNT_BITS-1:0] errors_odd
);

    localparam int RUN_BITS = $clog2(LOCK_BITS + 33);

    // The word logic sits in functions called from the clocked process, with
    // no loops. Icarus then evaluates it once a word and only on the branch
    // taken, where continuous logic ran on every input change, and the
    // functions' temporaries stay automatic for synthesis.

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
        logic [31:0] good, below;
        logic [5:0]  tail;
        stream = {word, state};
        good   = ~(word ^ stream[32:1] ^ stream[31:0])
               & (stream[31:0] | stream[32:1] | stream[33:2] | stream[34:3] | stream[35:4] | stream[36:5] | stream[37:6])
               & (loaded ? 32'hffff_ffff : 32'hffff_ff80);

        // Ones from the highest bad bit down
        below = ~good;
        below = below | (below >> 1);
        below = below | (below >> 2);
        below = below | (below >> 4);
        below = below | (below >> 8);
        below = below | (below >> 16);
        tail  = 6'($countones(~below));
        return (tail == 6'd32) ? run + RUN_BITS'(32) : RUN_BITS'(tail);
    endfunction

    // Saturating sum
    function automatic logic [COUNT_BITS-1:0] add(input logic [COUNT_BITS-1:0] count, input logic [5:0] amount);
        logic [COUNT_BITS:0] sum;
        sum = {1'b0, count} + (COUNT_BITS + 1)'(amount);
        return sum[COUNT_BITS] ? '1 : sum[COUNT_BITS-1:0];
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    // Before lock, state holds the last seven bits received. From lock on it
    // runs free as the reference, so one flipped bit counts as one error. The
    // error mask is registered, its ones are counted a word clock later and
    // added to the counters the clock after, to keep the reference, the
    // count and the sum out of one path. The counters trail the words by two
    // word clocks.
    logic [6:0]          state;
    logic                loaded;
    logic [RUN_BITS-1:0] run;
    logic [31:0]         difference;
    logic [5:0]          flipped_even, flipped_odd;
    logic                checking, counting;

    assign locked = run >= RUN_BITS'(LOCK_BITS);

    // Mask and counts are data only, used while checking and counting are set
    always_ff @(posedge clock) begin
        if (valid && locked) difference <= word ^ expected(state);
        flipped_even <= 6'($countones(difference & 32'h5555_5555));
        flipped_odd  <= 6'($countones(difference & 32'haaaa_aaaa));
    end

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            state       <= '0;
            loaded      <= 1'b0;
            run         <= '0;
            checking    <= 1'b0;
            counting    <= 1'b0;
            bits        <= '0;
            errors_even <= '0;
            errors_odd  <= '0;
        end else if (clear) begin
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
                bits        <= add(bits, 6'd32);
                errors_even <= add(errors_even, flipped_even);
                errors_odd  <= add(errors_odd, flipped_odd);
            end
        end

endmodule

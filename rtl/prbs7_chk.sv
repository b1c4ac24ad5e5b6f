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

    // Offsets of each word bit
    // Same recurrence as prbs7_gen, b[n] = b[n-6] ^ b[n-7], state[k] = b[n-7+k].
    function automatic logic [7*32-1:0] offsets();
        logic [7*39-1:0] taps;
        taps = '0;
        for (int k = 0; k < 7; k++) taps[7*k + k] = 1'b1;
        for (int i = 7; i < 39; i++) taps[7*i +: 7] = taps[7*(i - 6) +: 7] ^ taps[7*(i - 7) +: 7];
        return taps[7*39-1:7*7];
    endfunction

    localparam logic [7*32-1:0] TAPS = offsets();

    // Before lock, state holds the last seven bits received. From lock on it
    // runs free as the reference, so one flipped bit counts as one error.
    logic [6:0]          state;
    logic                loaded;
    logic [RUN_BITS-1:0] run;

    // Search on received bits
    logic [38:0]         stream;
    logic [31:0]         good;
    logic [5:0]          tail;
    logic [RUN_BITS-1:0] run_next;

    assign stream = {word, state};

    // A bit counts towards lock only when it follows seven received bits that
    // are not all zero, since an all-zero history predicts zeros forever.
    for (genvar j = 0; j < 32; j++) begin : search
        assign good[j] = (word[j] == (stream[j + 1] ^ stream[j]))
                       && (stream[j +: 7] != '0)
                       && (loaded || j >= 7);
    end

    // Run of good bits to the end of the word
    // Only a run that reaches the end of a word can lock, so the state kept at
    // lock is seven checked bits. A run broken inside a word starts again.
    always_comb begin
        tail = 6'd32;
        for (int j = 0; j < 32; j++)
            if (!good[j]) tail = 6'(31 - j);
    end

    assign run_next = (tail == 6'd32) ? run + RUN_BITS'(32) : RUN_BITS'(tail);

    // Comparison against the reference
    logic [31:0] expected, wrong;
    logic [4:0]  wrong_even, wrong_odd;

    for (genvar j = 0; j < 32; j++) begin : reference
        assign expected[j] = ^(state & TAPS[7*j +: 7]);
    end

    assign wrong = word ^ expected;

    always_comb begin
        wrong_even = '0;
        wrong_odd  = '0;
        for (int j = 0; j < 32; j += 2) begin
            wrong_even = wrong_even + 5'(wrong[j]);
            wrong_odd  = wrong_odd  + 5'(wrong[j + 1]);
        end
    end

    // Saturating counters
    function automatic logic [COUNT_BITS-1:0] add(input logic [COUNT_BITS-1:0] count,
                                                   input logic [5:0]            amount);
        logic [COUNT_BITS:0] sum;
        sum = {1'b0, count} + (COUNT_BITS + 1)'(amount);
        return sum[COUNT_BITS] ? '1 : sum[COUNT_BITS-1:0];
    endfunction

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            state       <= '0;
            loaded      <= 1'b0;
            run         <= '0;
            locked      <= 1'b0;
            bits        <= '0;
            errors_even <= '0;
            errors_odd  <= '0;
        end else if (clear) begin
            state       <= '0;
            loaded      <= 1'b0;
            run         <= '0;
            locked      <= 1'b0;
            bits        <= '0;
            errors_even <= '0;
            errors_odd  <= '0;
        end else if (valid) begin
            if (locked) begin
                state       <= expected[31:25];
                bits        <= add(bits, 6'd32);
                errors_even <= add(errors_even, {1'b0, wrong_even});
                errors_odd  <= add(errors_odd, {1'b0, wrong_odd});
            end else begin
                state  <= word[31:25];
                loaded <= 1'b1;
                run    <= run_next;
                locked <= run_next >= RUN_BITS'(LOCK_BITS);
            end
        end

endmodule

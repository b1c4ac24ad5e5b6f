// ---------------------------------------------------------------------------
// prbs7_check.sv    self-synchronising PRBS7 word checker for benches
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module prbs7_check #(
    parameter      NAME      = "prbs_check",
    parameter int  LOCK_BITS = 32
) (
    input  logic        clock,
    input  logic        reset,
    input  logic [31:0] word,
    input  logic        valid,
    output logic        locked,
    output logic [31:0] bits,
    output logic [31:0] errors
);

    // history[k] is serial bit n-7+k. Before lock it holds received bits,
    // after lock it runs free as the reference, so one flipped bit counts
    // as exactly one error.
    logic [6:0]  history;
    logic [2:0]  loaded;
    logic [31:0] run;

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            history <= '0;
            loaded  <= '0;
            run     <= '0;
            locked  <= 1'b0;
            bits    <= '0;
            errors  <= '0;
        end else if (valid) begin : scan
            logic [6:0]  next_history;
            logic [2:0]  next_loaded;
            logic [31:0] next_run, next_bits, next_errors;
            logic        next_locked, expected;

            next_history = history;
            next_loaded  = loaded;
            next_run     = run;
            next_bits    = bits;
            next_errors  = errors;
            next_locked  = locked;

            for (int i = 0; i < 32; i++) begin
                expected = next_history[1] ^ next_history[0];
                if (next_locked) begin
                    next_bits    = next_bits + 1;
                    next_errors  = next_errors + (word[i] != expected);
                    next_history = {expected, next_history[6:1]};
                end else begin
                    // An all-zero history predicts zeros forever, so a dead
                    // wire must never count towards the lock.
                    if (next_loaded == 3'd7 && next_history != 7'd0 && word[i] == expected)
                        next_run = next_run + 1;
                    else
                        next_run = 0;
                    if (next_loaded != 3'd7) next_loaded = next_loaded + 1;
                    next_history = {word[i], next_history[6:1]};
                    if (next_run >= LOCK_BITS) next_locked = 1'b1;
                end
            end

            history <= next_history;
            loaded  <= next_loaded;
            run     <= next_run;
            bits    <= next_bits;
            errors  <= next_errors;
            locked  <= next_locked;
        end

    final $display("%0s bits=%0d errors=%0d locked=%0d", NAME, bits, errors, locked);

endmodule

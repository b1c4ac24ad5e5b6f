// ---------------------------------------------------------------------------
// prbs_replay.sv    prbs7_chk on a word stream read from a file
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

// Each entry of +entries is one hex line: bit 33 clear, bit 32 valid,
// bits 31..0 the word. +count gives the number of entries.
module prbs_replay #(
    parameter int LOCK_BITS  = 32,
    parameter int COUNT_BITS = 32
);

    localparam int MOST = 4096;

    logic [35:0] entries [0:MOST-1];
    string       path;
    int          count = -1, index = 0, lock_entry = -1, unknown = 0;

    logic                  clock = 0, reset = 0, clear = 0, valid = 0, locked;
    logic [31:0]           word = '0;
    logic [COUNT_BITS-1:0] bits, errors_even, errors_odd;

    prbs7_chk #(.LOCK_BITS(LOCK_BITS), .COUNT_BITS(COUNT_BITS)) check (
        .clock(clock), .reset(reset), .clear(clear), .valid(valid), .word(word),
        .locked(locked), .bits(bits), .errors_even(errors_even), .errors_odd(errors_odd));

    always #4000 clock = ~clock;

    // Entries
    initial begin
        if (!$value$plusargs("entries=%s", path) || !$value$plusargs("count=%d", count)
            || count < 1 || count > MOST) begin
            $display("replay error: +entries and +count (1 to %0d) are needed", MOST);
            $finish;
        end
        $readmemh(path, entries, 0, count - 1);
    end

    // One entry a clock, applied half a clock ahead of the checker's edge
    always @(negedge clock) if (!reset && count > 0) begin
        if ((^{locked, bits, errors_even, errors_odd}) === 1'bx) unknown++;
        if (locked && lock_entry < 0) lock_entry = index - 1;
        if (index < count) begin
            if ((^entries[index][33:0]) === 1'bx) begin
                $display("replay error: entry %0d is not hex", index);
                $finish;
            end
            {clear, valid, word} = entries[index][33:0];
            if (clear) lock_entry = -1;
            index++;
        end else begin
            {clear, valid, word} = '0;
        end
    end

    initial begin
        #1000 reset = 1;
        #9000 reset = 0;
        wait (count > 0);
        repeat (count + 3) @(posedge clock);
        #1000;
        $display("entries = %0d", index);
        $display("locked = %0d", locked);
        $display("lock_entry = %0d", lock_entry);
        $display("bits = %0d", bits);
        $display("errors_even = %0d", errors_even);
        $display("errors_odd = %0d", errors_odd);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule

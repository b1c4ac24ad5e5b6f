// ---------------------------------------------------------------------------
// tb_loopback.sv    serialiser to deserialiser loopback through a serial link
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module tb_loopback;

    localparam int         WORDS    = 400;
    localparam int         ROTATION = 5;
    localparam logic [6:0] SEED     = 7'h35;
    localparam int         LAG      = 150;

    logic bit_clock = 0, clk250 = 0, clk125 = 0, reset = 0;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // clk125 trails clk250 by a divider delay, as it would out of cmos_div2.
    always #125  bit_clock = ~bit_clock;
    always #2000 clk250    = ~clk250;
    always @(posedge clk250) clk125 <= #LAG ~clk125;

    // A real edge, so that the asynchronous resets fire before any clock
    initial begin
        #1     reset = 1;
        #19999 reset = 0;
        #(WORDS * 8000) $finish;
    end

    // ------------------------------------------------------------------------
    // Counted words, rotation 0, no FIFO
    // ------------------------------------------------------------------------
    logic [31:0] count_word;
    logic [15:0] count_half, count_link, count_retimed;
    logic        count_valid;
    logic [31:0] count_out;
    logic        count_out_valid;
    logic        count_unused;
    int          sent_index = 0;
    logic [31:0] sent [0:WORDS + 8];

    // Hashed counter so that no two words are alike
    always @(posedge clk125 or posedge reset)
        if (reset) count_word <= '0;
        else begin
            count_word        <= (sent_index + 1) * 32'h9e37_79b1;
            sent[sent_index]  <= (sent_index + 1) * 32'h9e37_79b1;
            sent_index        <= sent_index + 1;
        end

    ser_32to16 count_ser (.clk250(clk250), .clk125(clk125), .reset(reset),
                          .word(count_word), .half(count_half));

    serial_link #(.ROTATION(0)) count_wire (.bit_clock(bit_clock), .half(count_half),
                                            .word(count_link), .write_clock(count_unused));

    always @(posedge clk250 or posedge reset)
        if (reset) {count_retimed, count_valid} <= '0;
        else       {count_retimed, count_valid} <= {count_link, 1'b1};

    des_16to32 count_des (.clk250(clk250), .clk125(clk125), .reset(reset),
                          .half(count_retimed), .half_valid(count_valid),
                          .word(count_out), .word_valid(count_out_valid));

    int count_words = 0, count_mismatches = 0, count_first = -1, pairing = -1, count_unknown = 0;

    always @(posedge clk125) if (!reset && count_out_valid) begin
        if ($isunknown(count_out)) count_unknown++;
        if (count_first < 0) begin
            for (int k = 0; k < sent_index - 1; k++) begin
                if (count_out == sent[k])                              begin count_first = k; pairing = 0; end
                if (count_out == {sent[k + 1][15:0], sent[k][31:16]}) begin count_first = k; pairing = 1; end
            end
        end else begin
            int k;
            k = count_first + count_words + 1;
            if (pairing == 0 ? count_out != sent[k] : count_out != {sent[k + 1][15:0], sent[k][31:16]})
                count_mismatches++;
            count_words++;
        end
    end

    // ------------------------------------------------------------------------
    // PRBS7, rotation 0, no FIFO
    // ------------------------------------------------------------------------
    logic [31:0] prbs_word, prbs_out;
    logic [15:0] prbs_half, prbs_link, prbs_retimed;
    logic        prbs_valid, prbs_out_valid, prbs_unused, prbs_locked;
    logic [31:0] prbs_bits, prbs_errors, prbs_errors_even, prbs_errors_odd;

    prbs7_gen prbs_source (.clock(clk125), .reset(reset), .enable(1'b1), .seed(SEED), .word(prbs_word));

    ser_32to16 prbs_ser (.clk250(clk250), .clk125(clk125), .reset(reset),
                         .word(prbs_word), .half(prbs_half));

    serial_link #(.ROTATION(0)) prbs_wire (.bit_clock(bit_clock), .half(prbs_half),
                                           .word(prbs_link), .write_clock(prbs_unused));

    always @(posedge clk250 or posedge reset)
        if (reset) {prbs_retimed, prbs_valid} <= '0;
        else       {prbs_retimed, prbs_valid} <= {prbs_link, 1'b1};

    des_16to32 prbs_des (.clk250(clk250), .clk125(clk125), .reset(reset),
                         .half(prbs_retimed), .half_valid(prbs_valid),
                         .word(prbs_out), .word_valid(prbs_out_valid));

    prbs7_chk prbs_check (
        .clock(clk125), .reset(reset), .clear(1'b0), .valid(prbs_out_valid), .word(prbs_out),
        .locked(prbs_locked), .bits(prbs_bits), .errors_even(prbs_errors_even), .errors_odd(prbs_errors_odd));

    assign prbs_errors = prbs_errors_even + prbs_errors_odd;

    // Serial comparison against a reference PRBS7 at the offset of the first
    // nonzero window, so a swapped half or reversed bit order shows up here
    // as well as in the checker.
    logic reference [0:126];
    int   prbs_compared = 0, prbs_mismatches = 0, prbs_offset = -1;

    initial begin : make_reference
        logic [6:0] history;
        history = SEED;
        for (int n = 0; n < 127; n++) begin
            reference[n] = history[1] ^ history[0];
            history      = {reference[n], history[6:1]};
        end
    end

    always @(posedge clk125) if (!reset && prbs_out_valid && prbs_out != 0) begin
        if (prbs_offset < 0) begin
            for (int o = 0; o < 127; o++) begin : search
                bit hit;
                hit = 1;
                for (int i = 0; i < 32; i++) if (prbs_out[i] != reference[(o + i) % 127]) hit = 0;
                if (hit) prbs_offset = o;
            end
        end
        if (prbs_offset >= 0) begin
            for (int i = 0; i < 32; i++)
                if (prbs_out[i] != reference[(prbs_offset + prbs_compared + i) % 127]) prbs_mismatches++;
            prbs_compared += 32;
        end
    end

    // ------------------------------------------------------------------------
    // PRBS7, rotation 5, through the FIFO
    // ------------------------------------------------------------------------
    logic [15:0] fifo_half, fifo_link, fifo_read;
    logic        fifo_write_clock, fifo_read_valid, fifo_overflow, fifo_underflow;
    logic [31:0] fifo_out, fifo_bits, fifo_errors, fifo_errors_even, fifo_errors_odd;
    logic        fifo_out_valid, fifo_locked;

    ser_32to16 fifo_ser (.clk250(clk250), .clk125(clk125), .reset(reset),
                         .word(prbs_word), .half(fifo_half));

    serial_link #(.ROTATION(ROTATION)) fifo_wire (.bit_clock(bit_clock), .half(fifo_half),
                                                  .word(fifo_link), .write_clock(fifo_write_clock));

    rx_fifo fifo (.write_clock(fifo_write_clock), .write_enable(1'b1), .write_data(fifo_link),
                  .read_clock(clk250), .reset(reset), .read_data(fifo_read),
                  .read_valid(fifo_read_valid), .overflow(fifo_overflow), .underflow(fifo_underflow));

    des_16to32 fifo_des (.clk250(clk250), .clk125(clk125), .reset(reset),
                         .half(fifo_read), .half_valid(fifo_read_valid),
                         .word(fifo_out), .word_valid(fifo_out_valid));

    prbs7_chk fifo_check (
        .clock(clk125), .reset(reset), .clear(1'b0), .valid(fifo_out_valid), .word(fifo_out),
        .locked(fifo_locked), .bits(fifo_bits), .errors_even(fifo_errors_even), .errors_odd(fifo_errors_odd));

    assign fifo_errors = fifo_errors_even + fifo_errors_odd;

    // ------------------------------------------------------------------------
    // Known outputs after reset
    // ------------------------------------------------------------------------
    int unknown_outputs = 0;

    // Checked once inside reset and once after its release
    function automatic int unknown_now();
        return $countbits({count_half, prbs_half, count_out, count_out_valid,
                           fifo_read, fifo_read_valid, fifo_overflow, fifo_underflow,
                           fifo_out, fifo_out_valid, prbs_word,
                           prbs_locked, prbs_bits, prbs_errors}, 'x, 'z);
    endfunction

    initial begin
        #10000 unknown_outputs += unknown_now();
        #30000 unknown_outputs += unknown_now();
    end

    final begin
        $display("loopback path=words pairing=%0d words=%0d mismatches=%0d unknown=%0d",
                 pairing, count_words, count_mismatches, count_unknown);
        $display("loopback path=prbs offset=%0d bits=%0d mismatches=%0d",
                 prbs_offset, prbs_compared, prbs_mismatches);
        $display("loopback path=fifo overflow=%0d underflow=%0d", fifo_overflow, fifo_underflow);
        $display("loopback path=reset unknown_outputs=%0d", unknown_outputs);
        $display("prbs_check path=direct bits=%0d errors=%0d locked=%0d", prbs_bits, prbs_errors, prbs_locked);
        $display("prbs_check path=fifo bits=%0d errors=%0d locked=%0d", fifo_bits, fifo_errors, fifo_locked);
    end

endmodule

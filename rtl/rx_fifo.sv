// ---------------------------------------------------------------------------
// rx_fifo.sv    eight-entry asynchronous FIFO into the 250 MHz domain
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module rx_fifo (
    input  logic        write_clock,
    input  logic        write_enable,
    input  logic [15:0] write_data,
    input  logic        read_clock,
    input  logic        reset,
    output logic [15:0] read_data,
    output logic        read_valid,
    output logic        overflow,
    output logic        underflow
);

    // The two-flop synchroniser hides the last two words written, so a count
    // of two seen by the reader means four words are held at the first read.
    // That centres the fill at four, two words clear of both ends. The counts
    // of two and more are the Gray codes with any of bits 3 to 1 set.
    localparam logic [3:0] START_MASK = 4'b1110;

    logic [15:0] memory [0:7];

    logic        write_reset,     read_reset;
    logic [3:0]  write_binary,    read_binary;
    logic [3:0]  write_gray,      read_gray;
    logic [3:0]  write_gray_ahead, read_gray_ahead;
    logic [3:0]  write_gray_meta, read_gray_meta;
    logic        full,            full_memory,     full_next;
    logic        writing,         full_now,        full_ahead;
    logic [3:0]  full_target;
    logic [7:0]  write_row;
    logic        reading,         reading_next;
    logic        empty,           empty_next;
    logic        advance,         advance_data,    advance_select;
    logic [7:0]  read_row;
    logic [15:0] read_word;
    logic        overflow_write,  overflow_meta;

    function automatic logic [3:0] to_gray(input logic [3:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // ------------------------------------------------------------------------
    // Write domain
    // ------------------------------------------------------------------------
    reset_sync release_write (.clock(write_clock), .reset(reset), .reset_out(write_reset));

    // Read pointer, first synchroniser stage
    always_ff @(posedge write_clock or posedge write_reset)
        if (write_reset) read_gray_meta <= '0;
        else             read_gray_meta <= read_gray;

    // Full test and write
    // full is registered one cycle early, from the write pointer of the next
    // cycle and the read pointer that the second synchroniser stage would
    // show then, so full itself is that second stage. Both compares are made
    // and full only selects between them, which keeps its own loop to one
    // gate. They are written as AND-OR, not as a mux of two compares, because
    // synthesis shares the compare behind a mux and puts the select first.
    assign writing     = write_enable && !full;
    assign full_target = {~read_gray_meta[3:2], read_gray_meta[1:0]};
    assign full_now    = write_gray       == full_target;
    assign full_ahead  = write_gray_ahead == full_target;
    assign full_next   = (writing && full_ahead) || (!writing && full_now);

    // full_memory is a copy of full for the 128 memory enables alone. Both
    // are kept, or synthesis merges them into one flop with every load.
    (* keep *)
    always_ff @(posedge write_clock or posedge write_reset)
        if (write_reset) {full, full_memory} <= 2'b00;
        else             {full, full_memory} <= {2{full_next}};

    // The memory is written in reset too, at row 0, which the first word
    // after reset overwrites before the reader can reach it. This keeps the
    // reset release off the enables.
    always_ff @(posedge write_clock)
        for (int row = 0; row < 8; row++)
            if (write_enable && !full_memory && write_row[row]) memory[row] <= write_data;

    always_ff @(posedge write_clock or posedge write_reset)
        if (write_reset) begin
            write_binary     <= '0;
            write_gray       <= '0;
            write_gray_ahead <= to_gray(4'd1);
            write_row        <= 8'd1;
            overflow_write   <= 1'b0;
        end else begin
            if (writing) begin
                write_binary     <= write_binary + 4'd1;
                write_gray       <= write_gray_ahead;
                write_gray_ahead <= to_gray(write_binary + 4'd2);
                write_row        <= {write_row[6:0], write_row[7]};
            end
            if (write_enable && full) overflow_write <= 1'b1;
        end

    // ------------------------------------------------------------------------
    // Read domain
    // ------------------------------------------------------------------------
    reset_sync release_read (.clock(read_clock), .reset(reset), .reset_out(read_reset));

    // Write pointer, first synchroniser stage
    always_ff @(posedge read_clock or posedge read_reset)
        if (read_reset) write_gray_meta <= '0;
        else            write_gray_meta <= write_gray;

    // Fill tests and read
    // As for full, the start and empty tests are registered one cycle early
    // from the first synchroniser stage and the read pointer of the next
    // cycle, and advance holds their outcome. Every flop of the read pointer
    // and read_data is then enabled straight from a flop. Equal Gray pointers
    // mean equal counts, and reading stays low until the first read, so
    // neither test needs a subtraction.
    assign reading_next = reading || |(write_gray_meta & START_MASK);
    assign empty_next   = (advance_select && write_gray_meta == read_gray_ahead) ||
                          (!advance_select && write_gray_meta == read_gray);

    // Three kept copies of advance share its loads: the read pointer, the
    // word register and the two tests above.
    (* keep *)
    always_ff @(posedge read_clock or posedge read_reset)
        if (read_reset) {advance, advance_data, advance_select} <= 3'b000;
        else            {advance, advance_data, advance_select} <= {3{reading_next && !empty_next}};

    // read_row holds read_binary[2:0] one-hot, so that the memory is read
    // through one AND-OR level from flops rather than a mux tree on the
    // pointer's bits.
    always_comb begin
        read_word = '0;
        for (int row = 0; row < 8; row++)
            read_word |= memory[row] & {16{read_row[row]}};
    end

    always_ff @(posedge read_clock or posedge read_reset)
        if (read_reset) begin
            reading         <= 1'b0;
            empty           <= 1'b1;
            read_binary     <= '0;
            read_row        <= 8'd1;
            read_gray       <= '0;
            read_gray_ahead <= to_gray(4'd1);
            read_data       <= '0;
            read_valid      <= 1'b0;
            underflow       <= 1'b0;
        end else begin
            reading <= reading_next;
            empty   <= empty_next;
            if (advance_data) read_data <= read_word;
            if (advance) begin
                read_binary     <= read_binary + 4'd1;
                read_row        <= {read_row[6:0], read_row[7]};
                read_gray       <= read_gray_ahead;
                read_gray_ahead <= to_gray(read_binary + 4'd2);
            end
            if (reading) begin
                read_valid <= !empty;
                if (empty) underflow <= 1'b1;
            end
        end

    // Overflow into the read domain
    always_ff @(posedge read_clock or posedge read_reset)
        if (read_reset) {overflow, overflow_meta} <= 2'b00;
        else            {overflow, overflow_meta} <= {overflow_meta, overflow_write};

endmodule

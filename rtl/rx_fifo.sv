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
    logic [3:0]  write_gray_meta, read_gray_meta;
    logic [3:0]  write_gray_seen, read_gray_seen;
    logic        empty_seen, start_seen, reading;
    logic        full;
    logic        started;
    logic        overflow_write,  overflow_meta;

    function automatic logic [3:0] to_gray(input logic [3:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // ------------------------------------------------------------------------
    // Write domain
    // ------------------------------------------------------------------------
    reset_sync release_write (.clock(write_clock), .reset(reset), .reset_out(write_reset));

    // Read pointer, synchronised
    always_ff @(posedge write_clock or posedge write_reset)
        if (write_reset) {read_gray_seen, read_gray_meta} <= '0;
        else             {read_gray_seen, read_gray_meta} <= {read_gray_meta, read_gray};

    // Full test and write
    assign full = write_gray == {~read_gray_seen[3:2], read_gray_seen[1:0]};

    always_ff @(posedge write_clock)
        if (!write_reset && write_enable && !full) memory[write_binary[2:0]] <= write_data;

    always_ff @(posedge write_clock or posedge write_reset)
        if (write_reset) begin
            write_binary   <= '0;
            write_gray     <= '0;
            overflow_write <= 1'b0;
        end else if (write_enable) begin
            if (full) begin
                overflow_write <= 1'b1;
            end else begin
                write_binary <= write_binary + 4'd1;
                write_gray   <= to_gray(write_binary + 4'd1);
            end
        end

    // ------------------------------------------------------------------------
    // Read domain
    // ------------------------------------------------------------------------
    reset_sync release_read (.clock(read_clock), .reset(reset), .reset_out(read_reset));

    // Write pointer, synchronised
    always_ff @(posedge read_clock or posedge read_reset)
        if (read_reset) {write_gray_seen, write_gray_meta} <= '0;
        else            {write_gray_seen, write_gray_meta} <= {write_gray_meta, write_gray};

    // Fill as seen, and read
    // Equal Gray pointers mean equal counts, and read_binary stays at zero
    // until the first read, so both tests avoid a subtraction in the 4 ns
    // read cycle.
    assign empty_seen = write_gray_seen == read_gray;
    assign start_seen = |(write_gray_seen & START_MASK);
    assign reading    = started || start_seen;

    always_ff @(posedge read_clock or posedge read_reset)
        if (read_reset) begin
            read_binary <= '0;
            read_gray   <= '0;
            read_data   <= '0;
            read_valid  <= 1'b0;
            started     <= 1'b0;
            underflow   <= 1'b0;
        end else if (reading) begin
            started <= 1'b1;
            if (empty_seen) begin
                read_valid <= 1'b0;
                underflow  <= 1'b1;
            end else begin
                read_data   <= memory[read_binary[2:0]];
                read_valid  <= 1'b1;
                read_binary <= read_binary + 4'd1;
                read_gray   <= to_gray(read_binary + 4'd1);
            end
        end

    // Overflow into the read domain
    always_ff @(posedge read_clock or posedge read_reset)
        if (read_reset) {overflow, overflow_meta} <= 2'b00;
        else            {overflow, overflow_meta} <= {overflow_meta, overflow_write};

endmodule

// ---------------------------------------------------------------------------
// lane_rx_logic.sv    FIFO, deserialiser and PRBS7 checker for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module lane_rx_logic #(
    parameter NAME      = "prbs_check",
    parameter int ENOUGH = 286
) (
    input  logic [15:0] data,
    input  logic        write_clock,
    input  logic        clk250,
    input  logic        clk125,
    input  logic        reset,
    output logic        locked,
    output logic        errored,
    output logic        overflow,
    output logic        underflow,
    output logic        enough
);

    logic [15:0] half;
    logic        half_valid;
    logic [31:0] word;
    logic        word_valid;
    logic [31:0] bits, errors_even, errors_odd, errors;
    logic        word_reset;

    rx_fifo fifo (
        .write_clock  (write_clock),
        .write_enable (1'b1),
        .write_data   (data),
        .read_clock   (clk250),
        .reset        (reset),
        .read_data    (half),
        .read_valid   (half_valid),
        .overflow     (overflow),
        .underflow    (underflow)
    );

    des_16to32 deserialiser (
        .clk250     (clk250),
        .clk125     (clk125),
        .reset      (reset),
        .half       (half),
        .half_valid (half_valid),
        .word       (word),
        .word_valid (word_valid)
    );

    // The checker takes reset on the clock, and the long route releases reset
    // before the first clk125 edge, so its reset is held by a synchroniser on
    // clk125 as in foyer_logic.
    reset_sync release_word (.clock(clk125), .reset(reset), .reset_out(word_reset));

    prbs7_chk check (
        .clock       (clk125),
        .reset       (word_reset),
        .clear       (1'b0),
        .valid       (word_valid),
        .word        (word),
        .locked      (locked),
        .bits        (bits),
        .errors_even (errors_even),
        .errors_odd  (errors_odd)
    );

    assign errors  = errors_even + errors_odd;
    assign errored = errors != 0;

    // a transistor run may end once this many bits are compared
    assign enough  = bits >= ENOUGH;

    // Printed at the end of every run, a failed one too, so callers must
    // test the simulator's exit status
    final $display("%0s bits=%0d errors=%0d locked=%0d", NAME, bits, errors, locked);

endmodule

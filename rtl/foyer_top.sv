// ---------------------------------------------------------------------------
// foyer_top.sv    slice logic with its 250 MHz stages and FIFOs
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module foyer_top #(
    parameter int WIRES = 8
) (
    input  logic                       clk125,
    input  logic                       clk250,
    input  logic                       reset,
    input  logic                       mode,

    // Register bus
    input  logic [7:0]                 address,
    input  logic [31:0]                write_data,
    input  logic                       write_enable,
    output logic [31:0]                read_data,
    output logic                       busy,
    output logic                       done,

    // Sideband to and from the far side
    output logic [1:0]                 side_request,
    output logic [1:0]                 side_report,
    output logic                       side_mode,
    input  logic [1:0]                 far_request,
    input  logic [1:0]                 far_report,
    input  logic                       far_mode,

    // Transmit trees, one half per wire and clk250 period
    output logic [16*WIRES-1:0]        tx_half,
    output logic [WIRES-1:0]           tx_idle,
    output logic [WIRES-1:0]           tx_marker,

    // Receive trees, each half on its own wire's divided clock
    output logic [7*WIRES-1:0]         trim_even,
    output logic [7*WIRES-1:0]         trim_odd,
    output logic [6*WIRES-1:0]         deskew,
    input  logic [WIRES-1:0]           write_clock,
    input  logic [16*WIRES-1:0]        rx_half
);

    logic [32*WIRES-1:0] logic_word,      tx_word;
    logic [32*WIRES-1:0] stage_word,      rx_word;
    logic [WIRES-1:0]    stage_valid,     rx_valid;
    logic [WIRES-1:0]    stage_overflow,  fifo_overflow;
    logic [WIRES-1:0]    stage_underflow, fifo_underflow;
    logic                reset_word;

    // ------------------------------------------------------------------------
    // Word clock logic
    // ------------------------------------------------------------------------
    foyer_logic #(.WIRES(WIRES)) logic_core (
        .clock          (clk125),
        .reset          (reset),
        .mode           (mode),
        .address        (address),
        .write_data     (write_data),
        .write_enable   (write_enable),
        .read_data      (read_data),
        .busy           (busy),
        .done           (done),
        .side_request   (side_request),
        .side_report    (side_report),
        .side_mode      (side_mode),
        .far_request    (far_request),
        .far_report     (far_report),
        .far_mode       (far_mode),
        .tx_word        (logic_word),
        .tx_idle        (tx_idle),
        .tx_marker      (tx_marker),
        .trim_even      (trim_even),
        .trim_odd       (trim_odd),
        .deskew         (deskew),
        .rx_word        (rx_word),
        .rx_valid       (rx_valid),
        .fifo_overflow  (fifo_overflow),
        .fifo_underflow (fifo_underflow)
    );

    // ------------------------------------------------------------------------
    // Word clock stages
    // ------------------------------------------------------------------------
    // The serialiser takes its word, and des_16to32 changes its own, at the
    // clk250 rise in the middle of the word period, which leaves a path
    // between the word clock domain and either of them only 4 ns. One register
    // stage each way gives the logic the whole 8 ns, at the cost of one word
    // clock of latency in each direction.
    reset_sync release_word (.clock(clk125), .reset(reset), .reset_out(reset_word));

    always_ff @(posedge clk125 or posedge reset_word)
        if (reset_word) begin
            tx_word        <= '0;
            rx_word        <= '0;
            rx_valid       <= '0;
            fifo_overflow  <= '0;
            fifo_underflow <= '0;
        end else begin
            tx_word        <= logic_word;
            rx_word        <= stage_word;
            rx_valid       <= stage_valid;
            fifo_overflow  <= stage_overflow;
            fifo_underflow <= stage_underflow;
        end

    // ------------------------------------------------------------------------
    // Per wire
    // ------------------------------------------------------------------------
    for (genvar w = 0; w < WIRES; w++) begin : data_wire
        logic [15:0] read_half;
        logic        read_valid;

        ser_32to16 serialiser (
            .clk250 (clk250),
            .clk125 (clk125),
            .reset  (reset),
            .word   (tx_word[32*w +: 32]),
            .half   (tx_half[16*w +: 16])
        );

        rx_fifo fifo (
            .write_clock  (write_clock[w]),
            .write_enable (1'b1),
            .write_data   (rx_half[16*w +: 16]),
            .read_clock   (clk250),
            .reset        (reset),
            .read_data    (read_half),
            .read_valid   (read_valid),
            .overflow     (stage_overflow[w]),
            .underflow    (stage_underflow[w])
        );

        des_16to32 deserialiser (
            .clk250     (clk250),
            .clk125     (clk125),
            .reset      (reset),
            .half       (read_half),
            .half_valid (read_valid),
            .word       (stage_word[32*w +: 32]),
            .word_valid (stage_valid[w])
        );
    end

endmodule

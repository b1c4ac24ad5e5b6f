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
    logic [WIRES-1:0]    read_overflow,   stage_overflow,  fifo_overflow;
    logic [WIRES-1:0]    read_underflow,  stage_underflow, fifo_underflow;
    logic                reset_word,      reset_stage;
    logic                word_toggle,     toggle_seen,     toggle_late;
    logic                middle;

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

    // The words are data only and the word clock runs through reset, so they
    // take no reset. foyer_logic reads rx_word only under rx_valid.
    always_ff @(posedge clk125) begin
        tx_word <= logic_word;
        rx_word <= stage_word;
    end

    always_ff @(posedge clk125 or posedge reset_word)
        if (reset_word) begin
            rx_valid       <= '0;
            fifo_overflow  <= '0;
            fifo_underflow <= '0;
        end else begin
            rx_valid       <= stage_valid;
            fifo_overflow  <= stage_overflow;
            fifo_underflow <= stage_underflow;
        end

    // ------------------------------------------------------------------------
    // FIFO flag stage
    // ------------------------------------------------------------------------
    // The FIFO flags change at any clk250 rise, including the one at the
    // clk125 rise that captures them, which leaves that hold check only the
    // skew between the two trees. They are loaded into stage_overflow and
    // stage_underflow at the middle clk250 rise instead, as des_16to32 loads
    // its word. middle is decoded from the word clock toggle as seen one and
    // two clk250 rises later, so only toggle_seen crosses from clk125.
    reset_sync release_stage (.clock(clk250), .reset(reset), .reset_out(reset_stage));

    always_ff @(posedge clk125 or posedge reset_stage)
        if (reset_stage) word_toggle <= 1'b0;
        else             word_toggle <= ~word_toggle;

    always_ff @(posedge clk250 or posedge reset_stage)
        if (reset_stage) begin
            toggle_seen     <= 1'b0;
            toggle_late     <= 1'b0;
            middle          <= 1'b0;
            stage_overflow  <= '0;
            stage_underflow <= '0;
        end else begin
            toggle_seen <= word_toggle;
            toggle_late <= toggle_seen;
            middle      <= toggle_seen ^ toggle_late;
            if (middle) begin
                stage_overflow  <= read_overflow;
                stage_underflow <= read_underflow;
            end
        end

    // ------------------------------------------------------------------------
    // Per wire
    // ------------------------------------------------------------------------
    for (genvar w = 0; w < WIRES; w++) begin : data_wire
        logic [15:0] write_half;
        logic [15:0] read_half;
        logic        read_valid;

        ser_32to16 serialiser (
            .clk250 (clk250),
            .clk125 (clk125),
            .reset  (reset),
            .word   (tx_word[32*w +: 32]),
            .half   (tx_half[16*w +: 16])
        );

        // Each half is registered on its own write clock before the FIFO.
        // The half arrives 1.5 ns before the rise, too late for the FIFO's
        // eight enabled rows, and the register adds one write period of
        // latency, which the FIFO absorbs.
        always_ff @(posedge write_clock[w])
            write_half <= rx_half[16*w +: 16];

        rx_fifo fifo (
            .write_clock  (write_clock[w]),
            .write_enable (1'b1),
            .write_data   (write_half),
            .read_clock   (clk250),
            .reset        (reset),
            .read_data    (read_half),
            .read_valid   (read_valid),
            .overflow     (read_overflow[w]),
            .underflow    (read_underflow[w])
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

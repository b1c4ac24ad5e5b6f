// ---------------------------------------------------------------------------
// foyer_logic.sv    word-clock logic of the eight-wire slice
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module foyer_logic #(
    parameter int WIRES = 8
) (
    input  logic                       clock,
    input  logic                       reset,
    input  logic                       mode,

    // Register bus
    input  logic [7:0]                 address,
    input  logic [31:0]                write_data,
    input  logic                       write_enable,
    output logic [31:0]                read_data,
    output logic                       busy,
    output logic                       done,

    // Transmit side of the PHY
    output logic [32*WIRES-1:0]        tx_word,
    output logic [WIRES-1:0]           tx_idle,

    // Receive side of the PHY, trims as sign then magnitude
    output logic [7*WIRES-1:0]         trim_even,
    output logic [7*WIRES-1:0]         trim_odd,
    output logic [6*WIRES-1:0]         deskew,
    input  logic [32*WIRES-1:0]        rx_word,
    input  logic [WIRES-1:0]           rx_valid,
    input  logic [WIRES-1:0]           fifo_overflow,
    input  logic [WIRES-1:0]           fifo_underflow
);

    localparam int COUNT_BITS = 16;

    // Generator seeds, one per wire so that neighbours differ
    localparam logic [55:0] SEEDS = {7'h58, 7'h29, 7'h77, 7'h0d, 7'h62, 7'h4e, 7'h1b, 7'h35};

    logic                               reset_local;
    logic                               start;
    logic [5:0]                         min_run;
    logic [15:0]                        min_bits;
    logic [15:0]                        timeout_first, timeout_deskew, timeout_second;
    logic [WIRES-1:0]                   idle_setting;
    logic                               training_idle;
    logic [2:0]                         phase;
    logic [2:0]                         timed_out;
    logic [2*WIRES-1:0]                 sampler_failed;
    logic [WIRES-1:0]                   wire_failed;
    logic [15:0]                        clocks;
    logic [2*WIRES-1:0]                 trim_write;
    logic [14*WIRES-1:0]                trim_value;
    logic [WIRES-1:0]                   deskew_write;
    logic [6*WIRES-1:0]                 deskew_value;
    logic [14*WIRES-1:0]                trim;
    logic [WIRES-1:0]                   checker_clear;
    logic [WIRES-1:0]                   checker_locked;
    logic [COUNT_BITS*WIRES-1:0]        checker_bits, errors_even, errors_odd;

    reset_sync reset_release (.clock(clock), .reset(reset), .reset_out(reset_local));

    // ------------------------------------------------------------------------
    // Registers and training
    // ------------------------------------------------------------------------
    regs #(.WIRES(WIRES)) registers (
        .clock          (clock),
        .reset          (reset_local),
        .mode           (mode),
        .address        (address),
        .write_data     (write_data),
        .write_enable   (write_enable),
        .read_data      (read_data),
        .start          (start),
        .min_run        (min_run),
        .min_bits       (min_bits),
        .timeout_first  (timeout_first),
        .timeout_deskew (timeout_deskew),
        .timeout_second (timeout_second),
        .idle           (idle_setting),
        .busy           (busy),
        .done           (done),
        .phase          (phase),
        .timed_out      (timed_out),
        .sampler_failed (sampler_failed),
        .wire_failed    (wire_failed),
        .clocks         (clocks),
        .trim_write     (trim_write),
        .trim_value     (trim_value),
        .deskew_write   (deskew_write),
        .deskew_value   (deskew_value),
        .fifo_overflow  (fifo_overflow),
        .fifo_underflow (fifo_underflow),
        .trim           (trim),
        .deskew         (deskew)
    );

    train #(.WIRES(WIRES), .COUNT_BITS(COUNT_BITS)) sequencer (
        .clock               (clock),
        .reset               (reset_local),
        .start               (start),
        .min_run             (min_run),
        .min_bits            (min_bits),
        .timeout_first       (timeout_first),
        .timeout_deskew      (timeout_deskew),
        .timeout_second      (timeout_second),
        .deskew_now          (deskew),
        .rx_word             (rx_word),
        .rx_valid            (rx_valid),
        .checker_locked      (checker_locked),
        .checker_bits        (checker_bits),
        .checker_errors_even (errors_even),
        .checker_errors_odd  (errors_odd),
        .checker_clear       (checker_clear),
        .idle                (training_idle),
        .trim_write          (trim_write),
        .trim_value          (trim_value),
        .deskew_write        (deskew_write),
        .deskew_value        (deskew_value),
        .busy                (busy),
        .done                (done),
        .phase               (phase),
        .timed_out           (timed_out),
        .sampler_failed      (sampler_failed),
        .wire_failed         (wire_failed),
        .clocks              (clocks)
    );

    // Training owns idle while it runs
    assign tx_idle = busy ? {WIRES{training_idle}} : idle_setting;

    // ------------------------------------------------------------------------
    // Per wire
    // ------------------------------------------------------------------------
    for (genvar w = 0; w < WIRES; w++) begin : data_wire
        assign trim_even[7*w +: 7] = trim[14*w +: 7];
        assign trim_odd[7*w +: 7]  = trim[14*w + 7 +: 7];

        prbs7_gen generator (
            .clock  (clock),
            .reset  (reset_local),
            .enable (1'b1),
            .seed   (SEEDS[7*(w % 8) +: 7]),
            .word   (tx_word[32*w +: 32])
        );

        prbs7_chk #(.COUNT_BITS(COUNT_BITS)) check (
            .clock       (clock),
            .reset       (reset_local),
            .clear       (checker_clear[w]),
            .valid       (rx_valid[w]),
            .word        (rx_word[32*w +: 32]),
            .locked      (checker_locked[w]),
            .bits        (checker_bits[COUNT_BITS*w +: COUNT_BITS]),
            .errors_even (errors_even[COUNT_BITS*w +: COUNT_BITS]),
            .errors_odd  (errors_odd[COUNT_BITS*w +: COUNT_BITS])
        );
    end

endmodule

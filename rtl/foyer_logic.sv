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

    // Sideband to and from the far side
    output logic [1:0]                 side_request,
    output logic [1:0]                 side_report,
    output logic                       side_mode,
    input  logic [1:0]                 far_request,
    input  logic [1:0]                 far_report,
    input  logic                       far_mode,

    // Transmit side of the PHY
    output logic [32*WIRES-1:0]        tx_word,
    output logic [WIRES-1:0]           tx_idle,
    output logic [WIRES-1:0]           tx_marker,

    // Receive side of the PHY, trims as sign then magnitude
    output logic [7*WIRES-1:0]         trim_even,
    output logic [7*WIRES-1:0]         trim_odd,
    output logic [6*WIRES-1:0]         deskew,
    input  logic [32*WIRES-1:0]        rx_word,
    input  logic [WIRES-1:0]           rx_valid,
    input  logic [WIRES-1:0]           fifo_overflow,
    input  logic [WIRES-1:0]           fifo_underflow
);

    // A checker is cleared for every deskew code and takes one dwell of
    // words at most, so its bit count never reaches the top of COUNT_BITS.
    // The sequencer reads only whether a checker saw any error, so each
    // checker keeps a saturating one-bit count per sampler.
    localparam int DWELL_WORDS = 32;
    localparam int COUNT_BITS  = $clog2(32 * DWELL_WORDS + 1);
    localparam int ERROR_BITS  = 1;

    // Generator seeds, one per wire so that neighbours differ
    localparam logic [55:0] SEEDS = {7'h58, 7'h29, 7'h77, 7'h0d, 7'h62, 7'h4e, 7'h1b, 7'h35};

    logic                               reset_local, reset_sequencer;
    logic                               start;
    logic [5:0]                         min_run;
    logic [15:0]                        min_bits;
    logic [15:0]                        timeout_first, timeout_deskew, timeout_second;
    logic [15:0]                        timeout_align, timeout_wait;
    logic [2:0]                         phase;
    logic                               waiting;
    logic [3:0]                         timed_out;
    logic [2:0]                         wait_timed_out;
    logic                               aborted, clock_missing, latched_mode;
    logic [2*WIRES-1:0]                 sampler_failed;
    logic [WIRES-1:0]                   wire_failed, align_failed;
    logic [15:0]                        clocks;
    logic [1:0]                         commit;
    logic [WIRES-1:0]                   align_write;
    logic [14*WIRES-1:0]                work_trim, trim;
    logic [6*WIRES-1:0]                 work_deskew;
    logic [5*WIRES-1:0]                 work_slip, slip;
    logic [3*WIRES-1:0]                 work_delay, delay;

    logic [1:0]                         request;
    logic                               transmit_idle, transmit_marker;
    logic                               far_off, far_idle, far_prbs, far_marker, far_matches;
    logic                               far_driver_mode;

    logic                               align_search;
    logic [2:0]                         word_count;
    logic [WIRES-1:0]                   align_found;
    logic [5*WIRES-1:0]                 align_slip;
    logic [3*WIRES-1:0]                 align_phase;
    logic [32*WIRES-1:0]                aligned_word;
    logic [WIRES-1:0]                   aligned_valid;

    logic [WIRES-1:0]                   checker_clear, checker_take;
    logic [WIRES-1:0]                   checker_locked;
    logic [COUNT_BITS*WIRES-1:0]        checker_bits;
    logic [ERROR_BITS*WIRES-1:0]        errors_even, errors_odd;

    // The registers, the sequencer and each wire have a release of their
    // own, so that no one release drives the whole slice. All of them leave
    // reset on the same word clock edge.
    reset_sync reset_release     (.clock(clock), .reset(reset), .reset_out(reset_local));
    reset_sync sequencer_release (.clock(clock), .reset(reset), .reset_out(reset_sequencer));

    // ------------------------------------------------------------------------
    // Sideband
    // ------------------------------------------------------------------------
    sideband link (
        .clock            (clock),
        .reset            (reset_local),
        .mode             (mode),
        .request          (request),
        .side_request     (side_request),
        .side_report      (side_report),
        .side_mode        (side_mode),
        .far_request      (far_request),
        .far_report       (far_report),
        .far_mode         (far_mode),
        .tx_idle          (transmit_idle),
        .tx_marker        (transmit_marker),
        .far_off          (far_off),
        .far_idle         (far_idle),
        .far_prbs         (far_prbs),
        .far_marker       (far_marker),
        .far_matches      (far_matches),
        .far_driver_mode  (far_driver_mode)
    );

    // ------------------------------------------------------------------------
    // Registers and training
    // ------------------------------------------------------------------------
    regs #(.WIRES(WIRES)) registers (
        .clock          (clock),
        .reset          (reset_local),
        .mode_now       (side_mode),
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
        .timeout_align  (timeout_align),
        .timeout_wait   (timeout_wait),
        .busy           (busy),
        .done           (done),
        .phase          (phase),
        .waiting        (waiting),
        .timed_out      (timed_out),
        .wait_timed_out (wait_timed_out),
        .aborted        (aborted),
        .clock_missing  (clock_missing),
        .latched_mode   (latched_mode),
        .sampler_failed (sampler_failed),
        .wire_failed    (wire_failed),
        .align_failed   (align_failed),
        .clocks         (clocks),
        .commit         (commit),
        .align_write    (align_write),
        .work_trim      (work_trim),
        .work_deskew    (work_deskew),
        .work_slip      (work_slip),
        .work_delay     (work_delay),
        .side_request   (side_request),
        .side_report    (side_report),
        .far_state      ({far_prbs | far_marker, far_idle | far_prbs}),
        .far_mode       (far_driver_mode),
        .far_matches    (far_matches),
        .fifo_overflow  (fifo_overflow),
        .fifo_underflow (fifo_underflow),
        .trim           (trim),
        .deskew         (deskew),
        .slip           (slip),
        .delay          (delay)
    );

    train #(
        .WIRES       (WIRES),
        .COUNT_BITS  (COUNT_BITS),
        .ERROR_BITS  (ERROR_BITS),
        .DWELL_WORDS (DWELL_WORDS)
    ) sequencer (
        .clock               (clock),
        .reset               (reset_sequencer),
        .start               (start),
        .min_run             (min_run),
        .min_bits            (min_bits),
        .timeout_first       (timeout_first),
        .timeout_deskew      (timeout_deskew),
        .timeout_second      (timeout_second),
        .timeout_align       (timeout_align),
        .timeout_wait        (timeout_wait),
        .mode_now            (side_mode),
        .deskew_now          (deskew),
        .request             (request),
        .far_off             (far_off),
        .far_matches         (far_matches),
        .far_mode            (far_driver_mode),
        .rx_word             (rx_word),
        .rx_valid            (rx_valid),
        .checker_valid       (aligned_valid),
        .checker_locked      (checker_locked),
        .checker_bits        (checker_bits),
        .checker_errors_even (errors_even),
        .checker_errors_odd  (errors_odd),
        .checker_clear       (checker_clear),
        .checker_take        (checker_take),
        .align_search        (align_search),
        .word_count          (word_count),
        .align_found         (align_found),
        .align_slip          (align_slip),
        .align_phase         (align_phase),
        .work_trim           (work_trim),
        .work_deskew         (work_deskew),
        .work_slip           (work_slip),
        .work_delay          (work_delay),
        .commit              (commit),
        .align_write         (align_write),
        .busy                (busy),
        .done                (done),
        .phase               (phase),
        .waiting             (waiting),
        .timed_out           (timed_out),
        .wait_timed_out      (wait_timed_out),
        .aborted             (aborted),
        .clock_missing       (clock_missing),
        .latched_mode        (latched_mode),
        .sampler_failed      (sampler_failed),
        .wire_failed         (wire_failed),
        .align_failed        (align_failed),
        .clocks              (clocks)
    );

    // ------------------------------------------------------------------------
    // Transmit words
    // ------------------------------------------------------------------------
    // The marker cycle starts at word 0 each time the far side asks for it
    logic [2:0]          marker_number;
    logic [31:0]         marker;
    logic [32*WIRES-1:0] prbs_word;

    marker_word marker_source (.number(marker_number), .word(marker));

    always_ff @(posedge clock or posedge reset_local)
        if (reset_local) marker_number <= '0;
        else             marker_number <= transmit_marker ? marker_number + 3'd1 : 3'd0;

    assign tx_word   = transmit_marker ? {WIRES{marker}} : prbs_word;
    assign tx_idle   = {WIRES{transmit_idle}};
    assign tx_marker = {WIRES{transmit_marker}};

    // ------------------------------------------------------------------------
    // Per wire
    // ------------------------------------------------------------------------
    for (genvar w = 0; w < WIRES; w++) begin : data_wire
        logic reset_wire;

        reset_sync wire_release (.clock(clock), .reset(reset), .reset_out(reset_wire));

        assign trim_even[7*w +: 7] = trim[14*w +: 7];
        assign trim_odd[7*w +: 7]  = trim[14*w + 7 +: 7];

        prbs7_gen generator (
            .clock  (clock),
            .reset  (reset_wire),
            .enable (1'b1),
            .seed   (SEEDS[7*(w % 8) +: 7]),
            .word   (prbs_word[32*w +: 32])
        );

        align_wire align (
            .clock       (clock),
            .reset       (reset_wire),
            .rx_word     (rx_word[32*w +: 32]),
            .rx_valid    (rx_valid[w]),
            .slip        (slip[5*w +: 5]),
            .delay       (delay[3*w +: 3]),
            .search      (align_search),
            .word_count  (word_count),
            .found       (align_found[w]),
            .found_slip  (align_slip[5*w +: 5]),
            .found_phase (align_phase[3*w +: 3]),
            .word        (aligned_word[32*w +: 32]),
            .valid       (aligned_valid[w])
        );

        prbs7_chk #(.COUNT_BITS(COUNT_BITS), .ERROR_BITS(ERROR_BITS)) check (
            .clock       (clock),
            .reset       (reset_wire),
            .clear       (checker_clear[w]),
            .valid       (aligned_valid[w] && checker_take[w]),
            .word        (aligned_word[32*w +: 32]),
            .locked      (checker_locked[w]),
            .bits        (checker_bits[COUNT_BITS*w +: COUNT_BITS]),
            .errors_even (errors_even[ERROR_BITS*w +: ERROR_BITS]),
            .errors_odd  (errors_odd[ERROR_BITS*w +: ERROR_BITS])
        );
    end

endmodule

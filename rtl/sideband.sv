// ---------------------------------------------------------------------------
// sideband.sv    transmit requests and reports between two chiplets
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module sideband #(
    parameter int READY_CLOCKS = 4       // report held off after reset, mode synchroniser filled
) (
    input  logic       clock,
    input  logic       reset,
    input  logic       mode,
    input  logic [1:0] request,

    // Wires to and from the far side
    output logic [1:0] side_request,
    output logic [1:0] side_report,
    output logic       side_mode,
    input  logic [1:0] far_request,
    input  logic [1:0] far_report,
    input  logic       far_mode,

    // Own transmitters
    output logic       tx_idle,
    output logic       tx_marker,

    // Far side as accepted
    output logic       far_off,
    output logic       far_idle,
    output logic       far_prbs,
    output logic       far_marker,
    output logic       far_matches,
    output logic       far_driver_mode
);

    // Gray codes
    localparam logic [1:0] OFF    = 2'b00;
    localparam logic [1:0] IDLE   = 2'b01;
    localparam logic [1:0] PRBS   = 2'b11;
    localparam logic [1:0] MARKER = 2'b10;

    localparam int READY_BITS = $clog2(READY_CLOCKS + 1);

    // ------------------------------------------------------------------------
    // Synchronisers and two-read acceptance
    // ------------------------------------------------------------------------
    // The far report and mode are accepted together, so a far reset that
    // drops both at once is never seen as a mode change.
    logic [1:0] request_meta, request_sync, request_last, request_accepted;
    logic [2:0] state_meta, state_sync, state_last, state_accepted;
    logic       mode_meta;

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            request_meta     <= OFF;
            request_sync     <= OFF;
            request_last     <= OFF;
            request_accepted <= OFF;
            state_meta       <= {OFF, 1'b0};
            state_sync       <= {OFF, 1'b0};
            state_last       <= {OFF, 1'b0};
            state_accepted   <= {OFF, 1'b0};
            mode_meta        <= 1'b0;
            side_mode        <= 1'b0;
        end else begin
            request_meta <= far_request;
            request_sync <= request_meta;
            request_last <= request_sync;
            if (request_sync == request_last) request_accepted <= request_sync;

            state_meta <= {far_report, far_mode};
            state_sync <= state_meta;
            state_last <= state_sync;
            if (state_sync == state_last) state_accepted <= state_sync;

            mode_meta <= mode;
            side_mode <= mode_meta;
        end

    assign far_off         = state_accepted[2:1] == OFF;
    assign far_idle        = state_accepted[2:1] == IDLE;
    assign far_prbs        = state_accepted[2:1] == PRBS;
    assign far_marker      = state_accepted[2:1] == MARKER;
    assign far_driver_mode = state_accepted[0];

    // A request is matched only once it has left on the wires
    assign far_matches = request != OFF && side_request == request && state_accepted[2:1] == request;

    // ------------------------------------------------------------------------
    // Transmit follower and report
    // ------------------------------------------------------------------------
    // The report leaves off only after side_mode holds the pin, so the far
    // side never accepts a live report with the reset level of the mode.
    logic [READY_BITS-1:0] ready_count;
    logic                  ready;
    logic [1:0]            transmit, transmit_next;

    assign ready = int'(ready_count) == READY_CLOCKS;

    always_comb
        if (!ready)                          transmit_next = IDLE;
        else if (request_accepted == PRBS)   transmit_next = PRBS;
        else if (request_accepted == MARKER) transmit_next = MARKER;
        else                                 transmit_next = IDLE;

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            ready_count  <= '0;
            transmit     <= IDLE;
            side_report  <= OFF;
            side_request <= OFF;
        end else begin
            if (!ready) ready_count <= ready_count + 1'b1;
            transmit     <= transmit_next;
            side_report  <= ready ? transmit_next : OFF;
            side_request <= request;
        end

    assign tx_idle   = transmit == IDLE;
    assign tx_marker = transmit == MARKER;

endmodule

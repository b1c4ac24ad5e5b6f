// ---------------------------------------------------------------------------
// regs.sv    registers, codes per driver mode and status
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module regs #(
    parameter int WIRES = 8
) (
    input  logic                   clock,
    input  logic                   reset,
    input  logic                   mode_now,

    // Register bus
    input  logic [7:0]             address,
    input  logic [31:0]            write_data,
    input  logic                   write_enable,
    output logic [31:0]            read_data,

    // Settings for training
    output logic                   start,
    output logic [5:0]             min_run,
    output logic [15:0]            min_bits,
    output logic [15:0]            timeout_first,
    output logic [15:0]            timeout_deskew,
    output logic [15:0]            timeout_second,
    output logic [15:0]            timeout_align,
    output logic [15:0]            timeout_wait,

    // Training state and results
    input  logic                   busy,
    input  logic                   done,
    input  logic [2:0]             phase,
    input  logic                   waiting,
    input  logic [3:0]             timed_out,
    input  logic [2:0]             wait_timed_out,
    input  logic                   aborted,
    input  logic                   clock_missing,
    input  logic                   latched_mode,
    input  logic [2*WIRES-1:0]     sampler_failed,
    input  logic [WIRES-1:0]       wire_failed,
    input  logic [WIRES-1:0]       align_failed,
    input  logic [15:0]            clocks,
    input  logic [1:0]             commit,
    input  logic [WIRES-1:0]       align_write,
    input  logic [14*WIRES-1:0]    work_trim,
    input  logic [6*WIRES-1:0]     work_deskew,
    input  logic [5*WIRES-1:0]     work_slip,
    input  logic [3*WIRES-1:0]     work_delay,

    // Sideband state
    input  logic [1:0]             side_request,
    input  logic [1:0]             side_report,
    input  logic [1:0]             far_state,
    input  logic                   far_mode,
    input  logic                   far_matches,

    // Receive FIFO flags
    input  logic [WIRES-1:0]       fifo_overflow,
    input  logic [WIRES-1:0]       fifo_underflow,

    // Codes in use, sampler 2w + 1 is the odd one of wire w
    output logic [14*WIRES-1:0]    trim,
    output logic [6*WIRES-1:0]     deskew,
    output logic [5*WIRES-1:0]     slip,
    output logic [3*WIRES-1:0]     delay
);

    // ------------------------------------------------------------------------
    // Map
    // ------------------------------------------------------------------------
    // Each code register holds one wire, so the map has room for eight wires.
    localparam logic [7:0] CONTROL        = 8'h00;
    localparam logic [7:0] STATUS         = 8'h01;
    localparam logic [7:0] SAMPLER_FAIL   = 8'h02;
    localparam logic [7:0] WIRE_FAIL      = 8'h03;
    localparam logic [7:0] FIFO_FLAGS     = 8'h04;
    localparam logic [7:0] TRAINED        = 8'h05;
    localparam logic [7:0] TRAIN_CLOCKS   = 8'h06;
    localparam logic [7:0] ALIGN_FAIL     = 8'h07;
    localparam logic [7:0] MIN_RUN        = 8'h08;
    localparam logic [7:0] TIMEOUT_FIRST  = 8'h09;
    localparam logic [7:0] TIMEOUT_DESKEW = 8'h0a;
    localparam logic [7:0] TIMEOUT_SECOND = 8'h0b;
    localparam logic [7:0] SIDEBAND       = 8'h0c;
    localparam logic [7:0] MIN_BITS       = 8'h0d;
    localparam logic [7:0] TIMEOUT_ALIGN  = 8'h0e;
    localparam logic [7:0] TIMEOUT_WAIT   = 8'h0f;
    localparam logic [3:0] CODES          = 4'h1;

    // Defaults
    localparam logic [5:0]  MIN_RUN_RESET        = 6'd4;
    localparam logic [15:0] MIN_BITS_RESET       = 16'd512;
    localparam logic [15:0] TIMEOUT_OFFSET_RESET = 16'd400;
    localparam logic [15:0] TIMEOUT_DESKEW_RESET = 16'd3200;
    localparam logic [15:0] TIMEOUT_ALIGN_RESET  = 16'd400;
    localparam logic [15:0] TIMEOUT_WAIT_RESET   = 16'd1000;
    localparam logic [5:0]  DESKEW_RESET         = 6'd32;

    localparam int TRIM_BITS   = 14 * WIRES;
    localparam int DESKEW_BITS = 6 * WIRES;
    localparam int SLIP_BITS   = 5 * WIRES;
    localparam int DELAY_BITS  = 3 * WIRES;

    // ------------------------------------------------------------------------
    // FIFO flags into the word clock
    // ------------------------------------------------------------------------
    logic [WIRES-1:0] overflow_meta,  overflow_seen;
    logic [WIRES-1:0] underflow_meta, underflow_seen;

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            overflow_meta  <= '0;
            overflow_seen  <= '0;
            underflow_meta <= '0;
            underflow_seen <= '0;
        end else begin
            overflow_meta  <= fifo_overflow;
            overflow_seen  <= overflow_meta;
            underflow_meta <= fifo_underflow;
            underflow_seen <= underflow_meta;
        end

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    // The bus arrives late in the clock, so it is registered before the
    // decodes of the reads and of the writes to the settings, codes and
    // flags, which land one clock after they are taken. The start is decoded
    // from the bus directly, so a training starts on the edge that takes it.
    logic [7:0]  bus_address;
    logic [31:0] bus_data;
    logic        bus_write;

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            bus_address <= '0;
            bus_write   <= 1'b0;
        end else begin
            bus_address <= address;
            bus_write   <= write_enable;
        end

    // Data only, used under bus_write
    always_ff @(posedge clock)
        bus_data <= write_data;

    // Set m of the codes sits at m * TRIM_BITS, m * DESKEW_BITS and so on
    logic [2*TRIM_BITS-1:0]   trim_set;
    logic [2*DESKEW_BITS-1:0] deskew_set;
    logic [2*SLIP_BITS-1:0]   slip_set;
    logic [2*DELAY_BITS-1:0]  delay_set;
    logic [WIRES-1:0]         overflow_flag, underflow_flag;

    logic       code_address, code_mode;
    logic [2:0] code_wire;

    assign code_mode    = bus_address[3];
    assign code_wire    = bus_address[2:0];
    assign code_address = bus_address[7:4] == CODES && int'(code_wire) < WIRES;

    // The write of each code register is decoded as the bus is taken, so
    // that only the busy check lies between its flop and the code enables
    logic [WIRES-1:0] slot_taken [2];
    logic [WIRES-1:0] code_slot [2];

    for (genvar m = 0; m < 2; m++) begin : code_mode_slot
        for (genvar w = 0; w < WIRES; w++) begin : code_wire_slot
            always_ff @(posedge clock or posedge reset)
                if (reset) slot_taken[m][w] <= 1'b0;
                else       slot_taken[m][w] <= write_enable && address == {CODES, 1'(m), 3'(w)};

            assign code_slot[m][w] = slot_taken[m][w] && !busy;
        end
    end

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            start          <= 1'b0;
            min_run        <= MIN_RUN_RESET;
            min_bits       <= MIN_BITS_RESET;
            timeout_first  <= TIMEOUT_OFFSET_RESET;
            timeout_deskew <= TIMEOUT_DESKEW_RESET;
            timeout_second <= TIMEOUT_OFFSET_RESET;
            timeout_align  <= TIMEOUT_ALIGN_RESET;
            timeout_wait   <= TIMEOUT_WAIT_RESET;
            overflow_flag  <= '0;
            underflow_flag <= '0;
        end else begin
            start <= write_enable && address == CONTROL && write_data[0];

            // Settings
            if (bus_write)
                case (bus_address)
                    MIN_RUN:        min_run        <= bus_data[5:0];
                    TIMEOUT_FIRST:  timeout_first  <= bus_data[15:0];
                    TIMEOUT_DESKEW: timeout_deskew <= bus_data[15:0];
                    TIMEOUT_SECOND: timeout_second <= bus_data[15:0];
                    TIMEOUT_ALIGN:  timeout_align  <= bus_data[15:0];
                    TIMEOUT_WAIT:   timeout_wait   <= bus_data[15:0];
                    MIN_BITS:       min_bits       <= bus_data[15:0];
                    default: ;
                endcase

            // Sticky flags, written ones clear
            if (bus_write && bus_address == FIFO_FLAGS) begin
                overflow_flag  <= (overflow_flag  & ~bus_data[WIRES-1:0])  | overflow_seen;
                underflow_flag <= (underflow_flag & ~bus_data[8 +: WIRES]) | underflow_seen;
            end else begin
                overflow_flag  <= overflow_flag  | overflow_seen;
                underflow_flag <= underflow_flag | underflow_seen;
            end
        end

    // Codes from the bus into either mode, and from a training that ended
    // into the mode latched at its start. The commit, which wins when both
    // come on one clock, selects the data, so the bus address reaches only
    // the enables.
    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            trim_set   <= '0;
            deskew_set <= {2*WIRES{DESKEW_RESET}};
            slip_set   <= '0;
            delay_set  <= '0;
        end else
            for (int m = 0; m < 2; m++)
                for (int w = 0; w < WIRES; w++) begin
                    if (commit[m] || code_slot[m][w]) begin
                        trim_set[m*TRIM_BITS + 14*w +: 14]   <= commit[m] ? work_trim[14*w +: 14]
                                                                          : {bus_data[14:8], bus_data[6:0]};
                        deskew_set[m*DESKEW_BITS + 6*w +: 6] <= commit[m] ? work_deskew[6*w +: 6] : bus_data[21:16];
                    end
                    if ((commit[m] && align_write[w]) || code_slot[m][w]) begin
                        slip_set[m*SLIP_BITS + 5*w +: 5]   <= (commit[m] && align_write[w]) ? work_slip[5*w +: 5]
                                                                                            : bus_data[28:24];
                        delay_set[m*DELAY_BITS + 3*w +: 3] <= (commit[m] && align_write[w]) ? work_delay[3*w +: 3]
                                                                                            : bus_data[31:29];
                    end
                end

    // ------------------------------------------------------------------------
    // Codes in use
    // ------------------------------------------------------------------------
    // Training drives its own working codes while it runs, and the sets are
    // written only when it ends, so an abort leaves both as they were. The
    // choice between them is registered, so the codes follow busy a clock
    // late, and the working codes stay on through the commit while the set is
    // written. Out of training the present mode's set is registered, and a
    // mode change reloads every code one word clock after the synchronised
    // mode moves.
    logic use_work;

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            use_work <= 1'b0;
            trim     <= '0;
            deskew   <= {WIRES{DESKEW_RESET}};
            slip     <= '0;
            delay    <= '0;
        end else begin
            use_work <= busy || commit != 2'b00;
            if (use_work) begin
                trim   <= work_trim;
                deskew <= work_deskew;
                slip   <= work_slip;
                delay  <= work_delay;
            end else begin
                trim   <= mode_now ? trim_set[TRIM_BITS +: TRIM_BITS]       : trim_set[0 +: TRIM_BITS];
                deskew <= mode_now ? deskew_set[DESKEW_BITS +: DESKEW_BITS] : deskew_set[0 +: DESKEW_BITS];
                slip   <= mode_now ? slip_set[SLIP_BITS +: SLIP_BITS]       : slip_set[0 +: SLIP_BITS];
                delay  <= mode_now ? delay_set[DELAY_BITS +: DELAY_BITS]    : delay_set[0 +: DELAY_BITS];
            end
        end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------
    // The read decode starts from the registered bus address, so a read
    // returns two clocks after its address is applied
    logic [WIRES-1:0] trained;
    logic [31:0]      code_word;
    logic [31:0]      status_word;
    logic [31:0]      sideband_word;
    logic [31:0]      selected;

    for (genvar w = 0; w < WIRES; w++) begin : wire_trained
        assign trained[w] = done && !wire_failed[w] && !align_failed[w]
                         && !sampler_failed[2*w] && !sampler_failed[2*w + 1];
    end

    always_comb begin
        code_word = '0;
        for (int m = 0; m < 2; m++)
            for (int w = 0; w < WIRES; w++)
                if (int'(code_mode) == m && int'(code_wire) == w)
                    code_word = {delay_set[m*DELAY_BITS + 3*w +: 3], slip_set[m*SLIP_BITS + 5*w +: 5],
                                 2'd0, deskew_set[m*DESKEW_BITS + 6*w +: 6],
                                 1'b0, trim_set[m*TRIM_BITS + 14*w + 7 +: 7],
                                 1'b0, trim_set[m*TRIM_BITS + 14*w +: 7]};
    end

    assign status_word = {13'd0, far_mode, latched_mode, mode_now,
                          1'b0, wait_timed_out, waiting, phase,
                          clock_missing, aborted, timed_out, done, busy};

    assign sideband_word = {23'd0, far_matches, far_mode, mode_now, far_state, side_report, side_request};

    always_comb
        case (bus_address)
            CONTROL:        selected = 32'(busy);
            STATUS:         selected = status_word;
            SAMPLER_FAIL:   selected = 32'(sampler_failed);
            WIRE_FAIL:      selected = 32'(wire_failed);
            FIFO_FLAGS:     selected = {16'd0, 8'(underflow_flag), 8'(overflow_flag)};
            TRAINED:        selected = 32'(trained);
            TRAIN_CLOCKS:   selected = 32'(clocks);
            ALIGN_FAIL:     selected = 32'(align_failed);
            MIN_RUN:        selected = 32'(min_run);
            TIMEOUT_FIRST:  selected = 32'(timeout_first);
            TIMEOUT_DESKEW: selected = 32'(timeout_deskew);
            TIMEOUT_SECOND: selected = 32'(timeout_second);
            SIDEBAND:       selected = sideband_word;
            MIN_BITS:       selected = 32'(min_bits);
            TIMEOUT_ALIGN:  selected = 32'(timeout_align);
            TIMEOUT_WAIT:   selected = 32'(timeout_wait);
            default:        selected = code_address ? code_word : 32'd0;
        endcase

    always_ff @(posedge clock or posedge reset)
        if (reset) read_data <= '0;
        else       read_data <= selected;

endmodule

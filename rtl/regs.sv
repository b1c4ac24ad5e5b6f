// ---------------------------------------------------------------------------
// regs.sv    registers, codes per driver mode and status
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module regs #(
    parameter int WIRES = 8
) (
    input  logic                   clock,
    input  logic                   reset,
    input  logic                   mode,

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
    output logic [WIRES-1:0]       idle,

    // Training results
    input  logic                   busy,
    input  logic                   done,
    input  logic [2:0]             phase,
    input  logic [2:0]             timed_out,
    input  logic [2*WIRES-1:0]     sampler_failed,
    input  logic [WIRES-1:0]       wire_failed,
    input  logic [15:0]            clocks,
    input  logic [2*WIRES-1:0]     trim_write,
    input  logic [14*WIRES-1:0]    trim_value,
    input  logic [WIRES-1:0]       deskew_write,
    input  logic [6*WIRES-1:0]     deskew_value,

    // Receive FIFO flags
    input  logic [WIRES-1:0]       fifo_overflow,
    input  logic [WIRES-1:0]       fifo_underflow,

    // Codes to the PHY, sampler 2w + 1 is the odd one of wire w
    output logic [14*WIRES-1:0]    trim,
    output logic [6*WIRES-1:0]     deskew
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
    localparam logic [7:0] MIN_RUN        = 8'h08;
    localparam logic [7:0] TIMEOUT_FIRST  = 8'h09;
    localparam logic [7:0] TIMEOUT_DESKEW = 8'h0a;
    localparam logic [7:0] TIMEOUT_SECOND = 8'h0b;
    localparam logic [7:0] TX_IDLE        = 8'h0c;
    localparam logic [7:0] MIN_BITS       = 8'h0d;
    localparam logic [3:0] CODES          = 4'h1;

    // Defaults
    localparam logic [5:0]  MIN_RUN_RESET        = 6'd4;
    localparam logic [15:0] MIN_BITS_RESET       = 16'd512;
    localparam logic [15:0] TIMEOUT_OFFSET_RESET = 16'd400;
    localparam logic [15:0] TIMEOUT_DESKEW_RESET = 16'd3200;
    localparam logic [5:0]  DESKEW_RESET         = 6'd32;

    localparam int TRIM_BITS   = 14 * WIRES;
    localparam int DESKEW_BITS = 6 * WIRES;

    // ------------------------------------------------------------------------
    // Mode and FIFO flags into the word clock
    // ------------------------------------------------------------------------
    logic             mode_meta, mode_now;
    logic [WIRES-1:0] overflow_meta,  overflow_seen;
    logic [WIRES-1:0] underflow_meta, underflow_seen;

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            mode_meta      <= 1'b0;
            mode_now       <= 1'b0;
            overflow_meta  <= '0;
            overflow_seen  <= '0;
            underflow_meta <= '0;
            underflow_seen <= '0;
        end else begin
            mode_meta      <= mode;
            mode_now       <= mode_meta;
            overflow_meta  <= fifo_overflow;
            overflow_seen  <= overflow_meta;
            underflow_meta <= fifo_underflow;
            underflow_seen <= underflow_meta;
        end

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    // Set m of the codes sits at m * TRIM_BITS and m * DESKEW_BITS
    logic [2*TRIM_BITS-1:0]   trim_set;
    logic [2*DESKEW_BITS-1:0] deskew_set;
    logic [WIRES-1:0]         overflow_flag, underflow_flag;

    logic       code_address, code_write, code_mode;
    logic [2:0] code_wire;

    assign code_mode    = address[3];
    assign code_wire    = address[2:0];
    assign code_address = address[7:4] == CODES && int'(code_wire) < WIRES;
    assign code_write   = write_enable && !busy && code_address;

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            start          <= 1'b0;
            min_run        <= MIN_RUN_RESET;
            min_bits       <= MIN_BITS_RESET;
            timeout_first  <= TIMEOUT_OFFSET_RESET;
            timeout_deskew <= TIMEOUT_DESKEW_RESET;
            timeout_second <= TIMEOUT_OFFSET_RESET;
            idle           <= '1;
            overflow_flag  <= '0;
            underflow_flag <= '0;
            trim_set       <= '0;
            deskew_set     <= {2*WIRES{DESKEW_RESET}};
        end else begin
            start <= write_enable && address == CONTROL && write_data[0];

            // Settings
            if (write_enable)
                case (address)
                    MIN_RUN:        min_run        <= write_data[5:0];
                    TIMEOUT_FIRST:  timeout_first  <= write_data[15:0];
                    TIMEOUT_DESKEW: timeout_deskew <= write_data[15:0];
                    TIMEOUT_SECOND: timeout_second <= write_data[15:0];
                    TX_IDLE:        idle           <= write_data[WIRES-1:0];
                    MIN_BITS:       min_bits       <= write_data[15:0];
                    default: ;
                endcase

            // Sticky flags, written ones clear
            if (write_enable && address == FIFO_FLAGS) begin
                overflow_flag  <= (overflow_flag  & ~write_data[WIRES-1:0])  | overflow_seen;
                underflow_flag <= (underflow_flag & ~write_data[8 +: WIRES]) | underflow_seen;
            end else begin
                overflow_flag  <= overflow_flag  | overflow_seen;
                underflow_flag <= underflow_flag | underflow_seen;
            end

            // Codes from the bus into either mode, from training into the present one
            for (int m = 0; m < 2; m++)
                for (int w = 0; w < WIRES; w++) begin
                    if (code_write && int'(code_mode) == m && int'(code_wire) == w) begin
                        trim_set[m*TRIM_BITS + 14*w +: 14]   <= {write_data[14:8], write_data[6:0]};
                        deskew_set[m*DESKEW_BITS + 6*w +: 6] <= write_data[21:16];
                    end
                    if (int'(mode_now) == m) begin
                        if (trim_write[2*w])
                            trim_set[m*TRIM_BITS + 14*w +: 7]     <= trim_value[14*w +: 7];
                        if (trim_write[2*w + 1])
                            trim_set[m*TRIM_BITS + 14*w + 7 +: 7] <= trim_value[14*w + 7 +: 7];
                        if (deskew_write[w])
                            deskew_set[m*DESKEW_BITS + 6*w +: 6]  <= deskew_value[6*w +: 6];
                    end
                end
        end

    // ------------------------------------------------------------------------
    // Codes to the PHY
    // ------------------------------------------------------------------------
    // Registered from the present mode's set, so a mode change reloads every
    // code one word clock after the synchronised mode moves.
    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            trim   <= '0;
            deskew <= {WIRES{DESKEW_RESET}};
        end else begin
            trim   <= mode_now ? trim_set[TRIM_BITS +: TRIM_BITS]     : trim_set[0 +: TRIM_BITS];
            deskew <= mode_now ? deskew_set[DESKEW_BITS +: DESKEW_BITS] : deskew_set[0 +: DESKEW_BITS];
        end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------
    logic [WIRES-1:0] trained;
    logic [31:0]      code_word;
    logic [31:0]      selected;

    for (genvar w = 0; w < WIRES; w++) begin : wire_trained
        assign trained[w] = done && !wire_failed[w] && !sampler_failed[2*w] && !sampler_failed[2*w + 1];
    end

    always_comb begin
        code_word = '0;
        for (int m = 0; m < 2; m++)
            for (int w = 0; w < WIRES; w++)
                if (int'(code_mode) == m && int'(code_wire) == w)
                    code_word = {10'd0, deskew_set[m*DESKEW_BITS + 6*w +: 6],
                                 1'b0,  trim_set[m*TRIM_BITS + 14*w + 7 +: 7],
                                 1'b0,  trim_set[m*TRIM_BITS + 14*w +: 7]};
    end

    always_comb
        case (address)
            CONTROL:        selected = 32'(busy);
            STATUS:         selected = {15'd0, mode_now, 5'd0, phase, 3'd0, timed_out, done, busy};
            SAMPLER_FAIL:   selected = 32'(sampler_failed);
            WIRE_FAIL:      selected = 32'(wire_failed);
            FIFO_FLAGS:     selected = {16'd0, 8'(underflow_flag), 8'(overflow_flag)};
            TRAINED:        selected = 32'(trained);
            TRAIN_CLOCKS:   selected = 32'(clocks);
            MIN_RUN:        selected = 32'(min_run);
            TIMEOUT_FIRST:  selected = 32'(timeout_first);
            TIMEOUT_DESKEW: selected = 32'(timeout_deskew);
            TIMEOUT_SECOND: selected = 32'(timeout_second);
            TX_IDLE:        selected = 32'(idle);
            MIN_BITS:       selected = 32'(min_bits);
            default:        selected = code_address ? code_word : 32'd0;
        endcase

    always_ff @(posedge clock or posedge reset)
        if (reset) read_data <= '0;
        else       read_data <= selected;

endmodule

// ---------------------------------------------------------------------------
// train.sv    offset calibration and deskew training sequencer
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module train #(
    parameter int WIRES         = 8,
    parameter int COUNT_BITS    = 16,
    parameter int SETTLE_CLOCKS = 8,     // code write to PHY, plus the receive pipeline
    parameter int SAMPLE_WORDS  = 16,    // 256 samples per sampler and offset step
    parameter int DWELL_WORDS   = 31     // words checked per deskew code, lock included
) (
    input  logic                          clock,
    input  logic                          reset,
    input  logic                          start,
    input  logic [5:0]                    min_run,
    input  logic [15:0]                   min_bits,
    input  logic [15:0]                   timeout_first,
    input  logic [15:0]                   timeout_deskew,
    input  logic [15:0]                   timeout_second,
    input  logic [6*WIRES-1:0]            deskew_now,

    // Received words and their checkers
    input  logic [32*WIRES-1:0]           rx_word,
    input  logic [WIRES-1:0]              rx_valid,
    input  logic [WIRES-1:0]              checker_locked,
    input  logic [COUNT_BITS*WIRES-1:0]   checker_bits,
    input  logic [COUNT_BITS*WIRES-1:0]   checker_errors_even,
    input  logic [COUNT_BITS*WIRES-1:0]   checker_errors_odd,
    output logic [WIRES-1:0]              checker_clear,

    // Codes and idle, sampler 2w + 1 is the odd one of wire w
    output logic                          idle,
    output logic [2*WIRES-1:0]            trim_write,
    output logic [14*WIRES-1:0]           trim_value,
    output logic [WIRES-1:0]              deskew_write,
    output logic [6*WIRES-1:0]            deskew_value,

    // Status
    output logic                          busy,
    output logic                          done,
    output logic [2:0]                    phase,
    output logic [2:0]                    timed_out,
    output logic [2*WIRES-1:0]            sampler_failed,
    output logic [WIRES-1:0]              wire_failed,
    output logic [15:0]                   clocks
);

    localparam int SAMPLERS  = 2 * WIRES;
    localparam int HALF      = 8 * SAMPLE_WORDS;
    localparam int ONES_BITS = $clog2(16 * SAMPLE_WORDS + 1);
    localparam int WORD_BITS = $clog2((SAMPLE_WORDS > DWELL_WORDS ? SAMPLE_WORDS : DWELL_WORDS) + 1);
    localparam int WAIT_BITS = $clog2(SETTLE_CLOCKS + 1);

    // Phases
    localparam logic [2:0] IDLE          = 3'd0;
    localparam logic [2:0] OFFSET_FIRST  = 3'd1;
    localparam logic [2:0] DESKEW        = 3'd2;
    localparam logic [2:0] OFFSET_SECOND = 3'd3;
    localparam logic [2:0] DONE          = 3'd4;

    // Stages of one step
    localparam logic [1:0] SETTLE = 2'd0;
    localparam logic [1:0] COUNT  = 2'd1;
    localparam logic [1:0] DECIDE = 2'd2;
    localparam logic [1:0] FINISH = 2'd3;

    // Offset search steps, 6 for the sign and 5 to 0 for magnitude bits
    localparam logic [2:0] SIGN_STEP = 3'd6;

    logic [1:0]                    stage;
    logic [WAIT_BITS-1:0]          waited;
    logic [15:0]                   phase_clocks;
    logic [WORD_BITS*WIRES-1:0]    words;

    // Offset search
    logic [2:0]                    step;
    logic [ONES_BITS*SAMPLERS-1:0] ones;
    logic [SAMPLERS-1:0]           sign;
    logic [6*SAMPLERS-1:0]         magnitude;

    // Deskew sweep
    logic [5:0]                    code;
    logic [WIRES-1:0]              in_run, run_bounded;
    logic [6*WIRES-1:0]            run_start, best_start, saved;
    logic [7*WIRES-1:0]            run_length, best_length;

    // ------------------------------------------------------------------------
    // Per-word figures
    // ------------------------------------------------------------------------
    logic [5*SAMPLERS-1:0] word_ones;
    logic [SAMPLERS-1:0]   high;
    logic [WIRES-1:0]      errored;
    logic [WIRES-1:0]      words_full;
    logic [WORD_BITS-1:0]  words_wanted;
    logic [15:0]           limit;
    logic                  timeout_now;
    logic [6*SAMPLERS-1:0] decided, trial;
    logic                  enter_offset, enter_deskew, finish;

    // Ones at even (or odd) positions, summed pairwise
    function automatic logic [4:0] ones_of(input logic [31:0] word, input logic odd);
        logic [31:0] sum;
        sum = (odd ? word >> 1 : word) & 32'h5555_5555;
        sum = (sum & 32'h3333_3333) + ((sum >> 2) & 32'h3333_3333);
        sum = (sum & 32'h0f0f_0f0f) + ((sum >> 4) & 32'h0f0f_0f0f);
        sum = sum + (sum >> 8);
        sum = sum + (sum >> 16);
        return sum[4:0];
    endfunction

    assign words_wanted = (phase == DESKEW) ? WORD_BITS'(DWELL_WORDS) : WORD_BITS'(SAMPLE_WORDS);

    for (genvar w = 0; w < WIRES; w++) begin : per_wire
        // Even serial positions come from the even sampler
        assign word_ones[5*(2*w) +: 5]     = ones_of(rx_word[32*w +: 32], 1'b0);
        assign word_ones[5*(2*w + 1) +: 5] = ones_of(rx_word[32*w +: 32], 1'b1);

        // A checker that has not locked counts nothing, so it marks the code
        // bad. One that locked in the last words of the dwell has checked few
        // or no bits, so a code also needs min_bits checked to count as clean.
        assign errored[w] = !checker_locked[w]
                          || checker_bits[COUNT_BITS*w +: COUNT_BITS] < min_bits
                          || checker_errors_even[COUNT_BITS*w +: COUNT_BITS] != '0
                          || checker_errors_odd[COUNT_BITS*w +: COUNT_BITS] != '0;

        assign words_full[w] = words[WORD_BITS*w +: WORD_BITS] == words_wanted;
    end

    // Each magnitude bit is kept while the output stays on the zero code's side
    for (genvar s = 0; s < SAMPLERS; s++) begin : per_sampler
        assign high[s]            = ones[ONES_BITS*s +: ONES_BITS] > ONES_BITS'(HALF);
        assign decided[6*s +: 6]  = magnitude[6*s +: 6] | ((high[s] == sign[s]) ? 6'd1 << step : 6'd0);
        assign trial[6*s +: 6]    = decided[6*s +: 6] | ((step != 3'd0) ? 6'd1 << (step - 3'd1) : 6'd0);
    end

    assign limit = (phase == OFFSET_FIRST) ? timeout_first
                 : (phase == DESKEW)       ? timeout_deskew
                 :                           timeout_second;

    assign timeout_now = phase_clocks == limit;

    // Phase changes
    assign enter_offset = ((phase == IDLE || phase == DONE) && start)
                       || (phase == DESKEW && (timeout_now || stage == FINISH));
    assign enter_deskew = phase == OFFSET_FIRST && (timeout_now || (stage == DECIDE && step == 3'd0));
    assign finish       = phase == OFFSET_SECOND && (timeout_now || (stage == DECIDE && step == 3'd0));

    assign busy          = phase == OFFSET_FIRST || phase == DESKEW || phase == OFFSET_SECOND;
    assign done          = phase == DONE;
    assign idle          = phase == OFFSET_FIRST || phase == OFFSET_SECOND;
    assign checker_clear = {WIRES{phase == DESKEW && stage == SETTLE}};

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            phase          <= IDLE;
            stage          <= SETTLE;
            waited         <= '0;
            phase_clocks   <= '0;
            words          <= '0;
            step           <= SIGN_STEP;
            ones           <= '0;
            sign           <= '0;
            magnitude      <= '0;
            code           <= '0;
            in_run         <= '0;
            run_bounded    <= '0;
            run_start      <= '0;
            run_length     <= '0;
            best_start     <= '0;
            best_length    <= '0;
            saved          <= '0;
            trim_write     <= '0;
            trim_value     <= '0;
            deskew_write   <= '0;
            deskew_value   <= '0;
            timed_out      <= '0;
            sampler_failed <= '0;
            wire_failed    <= '0;
            clocks         <= '0;
        end else begin
            trim_write   <= '0;
            deskew_write <= '0;

            if (busy && clocks != '1) clocks       <= clocks + 16'd1;
            if (phase_clocks != '1)   phase_clocks <= phase_clocks + 16'd1;

            case (phase)
                // ------------------------------------------------------------
                // Waiting for a start
                // ------------------------------------------------------------
                IDLE, DONE:
                    if (start) begin
                        timed_out      <= '0;
                        sampler_failed <= '0;
                        wire_failed    <= '0;
                        clocks         <= '0;
                    end

                // ------------------------------------------------------------
                // Offset search, every sampler at once
                // ------------------------------------------------------------
                OFFSET_FIRST, OFFSET_SECOND:
                    if (timeout_now) begin
                        // Time-out keeps the bits decided so far and flags all
                        if (phase == OFFSET_FIRST) timed_out[0] <= 1'b1;
                        else                       timed_out[2] <= 1'b1;
                        sampler_failed <= '1;
                        for (int s = 0; s < SAMPLERS; s++)
                            trim_value[7*s +: 7] <= {sign[s], magnitude[6*s +: 6]};
                        trim_write <= '1;
                    end else
                        case (stage)
                            SETTLE: begin
                                words <= '0;
                                ones  <= '0;
                                if (int'(waited) == SETTLE_CLOCKS - 1) stage  <= COUNT;
                                else                                  waited <= waited + 1'b1;
                            end

                            COUNT: begin
                                for (int w = 0; w < WIRES; w++)
                                    if (rx_valid[w] && !words_full[w]) begin
                                        words[WORD_BITS*w +: WORD_BITS] <= words[WORD_BITS*w +: WORD_BITS] + 1'b1;
                                        ones[ONES_BITS*(2*w) +: ONES_BITS]
                                            <= ones[ONES_BITS*(2*w) +: ONES_BITS] + ONES_BITS'(word_ones[5*(2*w) +: 5]);
                                        ones[ONES_BITS*(2*w + 1) +: ONES_BITS]
                                            <= ones[ONES_BITS*(2*w + 1) +: ONES_BITS] + ONES_BITS'(word_ones[5*(2*w + 1) +: 5]);
                                    end
                                if (&words_full) stage <= DECIDE;
                            end

                            default: begin
                                // The zero code's output sets the sign. A sampler
                                // that keeps every bit never crossed and is flagged
                                // at the end code.
                                for (int s = 0; s < SAMPLERS; s++)
                                    if (step == SIGN_STEP) begin
                                        sign[s]              <= high[s];
                                        magnitude[6*s +: 6]  <= '0;
                                        trim_value[7*s +: 7] <= {high[s], 6'b100000};
                                    end else begin
                                        magnitude[6*s +: 6]  <= decided[6*s +: 6];
                                        trim_value[7*s +: 7] <= {sign[s], trial[6*s +: 6]};
                                        if (step == 3'd0 && decided[6*s +: 6] == 6'd63) sampler_failed[s] <= 1'b1;
                                    end
                                trim_write <= '1;
                                waited     <= '0;
                                stage      <= SETTLE;
                                if (step != 3'd0) step <= step - 3'd1;
                            end
                        endcase

                // ------------------------------------------------------------
                // Deskew sweep, every wire at once
                // ------------------------------------------------------------
                DESKEW:
                    if (timeout_now) begin
                        timed_out[1] <= 1'b1;
                        wire_failed  <= '1;
                        deskew_value <= saved;
                        deskew_write <= '1;
                    end else
                        case (stage)
                            SETTLE: begin
                                words <= '0;
                                if (int'(waited) == SETTLE_CLOCKS - 1) stage  <= COUNT;
                                else                                  waited <= waited + 1'b1;
                            end

                            COUNT: begin
                                for (int w = 0; w < WIRES; w++)
                                    if (rx_valid[w] && !words_full[w])
                                        words[WORD_BITS*w +: WORD_BITS] <= words[WORD_BITS*w +: WORD_BITS] + 1'b1;
                                if (&words_full) stage <= DECIDE;
                            end

                            DECIDE: begin
                                // A run counts only with an errored code on its
                                // left, and only a longer run replaces the best
                                for (int w = 0; w < WIRES; w++) begin
                                    if (!errored[w]) begin
                                        if (in_run[w]) begin
                                            run_length[7*w +: 7] <= run_length[7*w +: 7] + 7'd1;
                                        end else begin
                                            in_run[w]            <= 1'b1;
                                            run_start[6*w +: 6]  <= code;
                                            run_length[7*w +: 7] <= 7'd1;
                                            run_bounded[w]       <= code != 6'd0;
                                        end
                                    end else begin
                                        if (in_run[w] && run_bounded[w]
                                            && run_length[7*w +: 7] > best_length[7*w +: 7]) begin
                                            best_start[6*w +: 6]  <= run_start[6*w +: 6];
                                            best_length[7*w +: 7] <= run_length[7*w +: 7];
                                        end
                                        in_run[w] <= 1'b0;
                                    end
                                end
                                waited <= '0;
                                if (code == 6'd63) begin
                                    stage <= FINISH;
                                end else begin
                                    code         <= code + 6'd1;
                                    deskew_value <= {WIRES{code + 6'd1}};
                                    deskew_write <= '1;
                                    stage        <= SETTLE;
                                end
                            end

                            default: begin
                                // A run still open at code 63 has no edge on its
                                // right and was never kept. Even lengths take the
                                // lower of the two middle codes.
                                for (int w = 0; w < WIRES; w++)
                                    if (best_length[7*w +: 7] != 7'd0 && best_length[7*w +: 7] >= {1'b0, min_run}) begin
                                        deskew_value[6*w +: 6] <= best_start[6*w +: 6]
                                                                + 6'((best_length[7*w +: 7] - 7'd1) >> 1);
                                    end else begin
                                        deskew_value[6*w +: 6] <= saved[6*w +: 6];
                                        wire_failed[w]         <= 1'b1;
                                    end
                                deskew_write <= '1;
                            end
                        endcase

                default: ;
            endcase

            // ----------------------------------------------------------------
            // Phase entries
            // ----------------------------------------------------------------
            if (enter_offset) begin
                phase        <= (phase == DESKEW) ? OFFSET_SECOND : OFFSET_FIRST;
                stage        <= SETTLE;
                waited       <= '0;
                phase_clocks <= '0;
                step         <= SIGN_STEP;
                sign         <= '0;
                magnitude    <= '0;
                trim_value   <= '0;
                trim_write   <= '1;
            end

            if (enter_deskew) begin
                phase        <= DESKEW;
                stage        <= SETTLE;
                waited       <= '0;
                phase_clocks <= '0;
                code         <= '0;
                in_run       <= '0;
                run_bounded  <= '0;
                run_start    <= '0;
                run_length   <= '0;
                best_start   <= '0;
                best_length  <= '0;
                saved        <= deskew_now;
                deskew_value <= '0;
                deskew_write <= '1;
            end

            if (finish) phase <= DONE;
        end

endmodule

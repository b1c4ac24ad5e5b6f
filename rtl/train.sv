// ---------------------------------------------------------------------------
// train.sv    offset, deskew and word alignment training sequencer
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module train #(
    parameter int WIRES         = 8,
    parameter int COUNT_BITS    = 16,
    parameter int SETTLE_CLOCKS = 10,    // code write to PHY, plus the receive pipeline
    parameter int SAMPLE_WORDS  = 16,    // 256 samples per sampler and offset step
    parameter int DWELL_WORDS   = 32,    // words checked per deskew code, lock included
    parameter int QUIET_CLOCKS  = 64     // word clocks without a received word that flag the clock
) (
    input  logic                          clock,
    input  logic                          reset,
    input  logic                          start,
    input  logic [5:0]                    min_run,
    input  logic [15:0]                   min_bits,
    input  logic [15:0]                   timeout_first,
    input  logic [15:0]                   timeout_deskew,
    input  logic [15:0]                   timeout_second,
    input  logic [15:0]                   timeout_align,
    input  logic [15:0]                   timeout_wait,
    input  logic                          mode_now,
    input  logic [6*WIRES-1:0]            deskew_now,

    // Far side through the sideband
    output logic [1:0]                    request,
    input  logic                          far_off,
    input  logic                          far_matches,
    input  logic                          far_mode,

    // Received words and their checkers
    input  logic [32*WIRES-1:0]           rx_word,
    input  logic [WIRES-1:0]              rx_valid,
    input  logic [WIRES-1:0]              checker_valid,
    input  logic [WIRES-1:0]              checker_locked,
    input  logic [COUNT_BITS*WIRES-1:0]   checker_bits,
    input  logic [COUNT_BITS*WIRES-1:0]   checker_errors_even,
    input  logic [COUNT_BITS*WIRES-1:0]   checker_errors_odd,
    output logic [WIRES-1:0]              checker_clear,
    output logic [WIRES-1:0]              checker_take,

    // Marker search of every wire
    output logic                          align_search,
    output logic [2:0]                    word_count,
    input  logic [WIRES-1:0]              align_found,
    input  logic [5*WIRES-1:0]            align_slip,
    input  logic [3*WIRES-1:0]            align_phase,

    // Working codes, sampler 2w + 1 is the odd one of wire w
    output logic [14*WIRES-1:0]           work_trim,
    output logic [6*WIRES-1:0]            work_deskew,
    output logic [5*WIRES-1:0]            work_slip,
    output logic [3*WIRES-1:0]            work_delay,
    output logic                          commit,
    output logic [WIRES-1:0]              align_write,

    // Status
    output logic                          busy,
    output logic                          done,
    output logic [2:0]                    phase,
    output logic                          waiting,
    output logic [3:0]                    timed_out,
    output logic [2:0]                    wait_timed_out,
    output logic                          aborted,
    output logic                          clock_missing,
    output logic                          latched_mode,
    output logic [2*WIRES-1:0]            sampler_failed,
    output logic [WIRES-1:0]              wire_failed,
    output logic [WIRES-1:0]              align_failed,
    output logic [15:0]                   clocks
);

    localparam int SAMPLERS   = 2 * WIRES;
    localparam int HALF       = 8 * SAMPLE_WORDS;
    localparam int ONES_BITS  = $clog2(16 * SAMPLE_WORDS + 1);
    localparam int WORD_BITS  = $clog2((SAMPLE_WORDS > DWELL_WORDS ? SAMPLE_WORDS : DWELL_WORDS) + 1);
    localparam int WAIT_BITS  = $clog2(SETTLE_CLOCKS + 1);
    localparam int QUIET_BITS = $clog2(QUIET_CLOCKS + 1);

    // Phases
    localparam logic [2:0] IDLE          = 3'd0;
    localparam logic [2:0] OFFSET_FIRST  = 3'd1;
    localparam logic [2:0] DESKEW        = 3'd2;
    localparam logic [2:0] OFFSET_SECOND = 3'd3;
    localparam logic [2:0] ALIGN         = 3'd4;
    localparam logic [2:0] LINK          = 3'd5;
    localparam logic [2:0] DONE          = 3'd6;

    // Stages of one step
    localparam logic [2:0] SETTLE = 3'd0;
    localparam logic [2:0] COUNT  = 3'd1;
    localparam logic [2:0] JUDGE  = 3'd2;
    localparam logic [2:0] DECIDE = 3'd3;
    localparam logic [2:0] FINISH = 3'd4;
    localparam logic [2:0] FLUSH  = 3'd5;

    // Stages of the alignment
    localparam logic [2:0] SEARCH = 3'd0;
    localparam logic [2:0] CHOOSE = 3'd1;
    localparam logic [2:0] APPLY  = 3'd2;

    // Requests to the far transmitters, two-bit Gray
    localparam logic [1:0] SEND_IDLE   = 2'b01;
    localparam logic [1:0] SEND_PRBS   = 2'b11;
    localparam logic [1:0] SEND_MARKER = 2'b10;

    // Offset search steps, 6 for the sign and 5 to 0 for magnitude bits
    localparam logic [2:0] SIGN_STEP = 3'd6;

    logic [2:0]                    stage;
    logic [WAIT_BITS-1:0]          waited;
    logic [15:0]                   phase_clocks, wait_clocks;
    logic [QUIET_BITS-1:0]         quiet;
    logic [WORD_BITS*WIRES-1:0]    words;
    logic                          far_mode_known, latched_far_mode;
    logic [6*WIRES-1:0]            saved;

    // Offset search
    logic [2:0]                    step;
    logic [5*SAMPLERS-1:0]         sample_ones;
    logic [WIRES-1:0]              sample_valid;
    logic [ONES_BITS*SAMPLERS-1:0] ones;
    logic [SAMPLERS-1:0]           high;
    logic [SAMPLERS-1:0]           sign;
    logic [6*SAMPLERS-1:0]         magnitude;

    // Deskew sweep
    logic [5:0]                    code;
    logic [WIRES-1:0]              taking, clearing;
    logic [WIRES-1:0]              checker_ready, checker_short, checker_clean;
    logic [WIRES-1:0]              errored;
    logic [WIRES-1:0]              in_run, run_bounded;
    logic [6*WIRES-1:0]            run_start, best_start;
    logic [7*WIRES-1:0]            run_length, best_length;

    // Word delay choice
    logic [3:0]                    candidate;
    logic [2:0]                    target, tried, best_target;
    logic [7:0]                    tried_reach;
    logic [7:0]                    best_reach;

    // ------------------------------------------------------------------------
    // Per-word figures
    // ------------------------------------------------------------------------
    logic [WIRES-1:0]      counted, words_full;
    logic [WORD_BITS-1:0]  words_wanted;
    logic [15:0]           limit, limit_now;
    logic                  timeout_now, wait_over, any_word;
    logic [6*SAMPLERS-1:0] decided, trial;
    logic [7:0]            reach;
    logic                  running, matched, gone, moved;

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

    // The ones of each word are registered and summed a word clock later
    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            sample_ones  <= '0;
            sample_valid <= '0;
        end else begin
            for (int w = 0; w < WIRES; w++) begin
                sample_ones[5*(2*w) +: 5]     <= ones_of(rx_word[32*w +: 32], 1'b0);
                sample_ones[5*(2*w + 1) +: 5] <= ones_of(rx_word[32*w +: 32], 1'b1);
            end
            sample_valid <= rx_valid;
        end

    assign words_wanted = (phase == DESKEW) ? WORD_BITS'(DWELL_WORDS) : WORD_BITS'(SAMPLE_WORDS);
    assign counted      = (phase == DESKEW) ? checker_valid : sample_valid;

    for (genvar w = 0; w < WIRES; w++) begin : per_wire
        assign words_full[w] = words[WORD_BITS*w +: WORD_BITS] == words_wanted;
    end

    // Each magnitude bit is kept while the output stays on the zero code's side
    for (genvar s = 0; s < SAMPLERS; s++) begin : per_sampler
        assign decided[6*s +: 6] = magnitude[6*s +: 6] | ((high[s] == sign[s]) ? 6'd1 << step : 6'd0);
        assign trial[6*s +: 6]   = decided[6*s +: 6] | ((step != 3'd0) ? 6'd1 << (step - 3'd1) : 6'd0);
    end

    assign target = candidate[2:0];

    // Widest word delay that the target gives any wire found, as a
    // thermometer code so that the widest is an OR across the wires
    always_comb begin
        reach = '0;
        for (int w = 0; w < WIRES; w++)
            if (align_found[w])
                for (int k = 0; k < 7; k++)
                    if (3'(target - align_phase[3*w +: 3]) > 3'(k)) reach[k] = 1'b1;
    end

    assign limit_now = (phase == OFFSET_FIRST) ? timeout_first
                     : (phase == DESKEW)       ? timeout_deskew
                     : (phase == ALIGN)        ? timeout_align
                     :                           timeout_second;

    assign any_word    = |rx_valid;
    assign wait_over   = waiting && matched && wait_clocks != '0;

    assign busy          = phase != IDLE && phase != DONE;
    assign done          = phase == DONE;
    assign running       = busy && !waiting;
    assign checker_clear = clearing;
    assign checker_take  = taking;

    always_comb
        case (phase)
            OFFSET_FIRST, OFFSET_SECOND: request = SEND_IDLE;
            DESKEW, LINK, DONE:          request = SEND_PRBS;
            ALIGN:                       request = SEND_MARKER;
            default:                     request = SEND_IDLE;
        endcase

    // ------------------------------------------------------------------------
    // Registered controls
    // ------------------------------------------------------------------------
    // The checker figures are registered before a code is judged, and the
    // checker's clear and take of each word come from registers, to keep the
    // sequencer's state out of the checker's paths. A wire takes exactly the
    // words it counts in a dwell. The clear starts one clock into the settle
    // and ends on its last clock, since it would drop the first word taken.
    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            checker_ready <= '0;
            checker_short <= '0;
            checker_clean <= '0;
            taking        <= '0;
            clearing      <= '0;
            align_search  <= 1'b0;
        end else begin
            for (int w = 0; w < WIRES; w++) begin
                checker_ready[w] <= checker_locked[w];
                checker_short[w] <= checker_bits[COUNT_BITS*w +: COUNT_BITS] < min_bits;
                checker_clean[w] <= checker_errors_even[COUNT_BITS*w +: COUNT_BITS] == '0
                                 && checker_errors_odd[COUNT_BITS*w +: COUNT_BITS] == '0;
                taking[w]        <= phase == DESKEW && running && !timeout_now
                                 && ((stage == SETTLE && int'(waited) == SETTLE_CLOCKS - 1)
                                     || (stage == COUNT && !words_full[w]
                                         && !(counted[w] && words[WORD_BITS*w +: WORD_BITS] == words_wanted - 1'b1)));
                clearing[w]      <= phase == DESKEW && stage == SETTLE
                                 && !(running && !timeout_now && int'(waited) == SETTLE_CLOCKS - 1);
            end
            align_search <= phase == ALIGN && running;
        end

    // The phase limit and its compare are registered as well, so a limit
    // fires one word clock after it is reached
    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            limit       <= '0;
            timeout_now <= 1'b0;
            tried       <= '0;
            tried_reach <= '0;
        end else begin
            limit       <= limit_now;
            timeout_now <= running && phase_clocks == limit;
            tried       <= target;
            tried_reach <= reach;
        end

    // The sideband decisions are registered too. A wait ends only after its
    // first clock, when the report of the phase before no longer counts as a
    // match. The far mode counts only while the far side reports, since a
    // side in reset holds its mode line at the reset level, and a move counts
    // only from the clock after a start, when the latched modes hold.
    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            matched <= 1'b0;
            gone    <= 1'b1;
            moved   <= 1'b0;
        end else begin
            matched <= far_matches;
            gone    <= far_off;
            moved   <= busy && (mode_now != latched_mode
                                || (far_mode_known && !far_off && far_mode != latched_far_mode));
        end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            phase            <= IDLE;
            stage            <= SETTLE;
            waiting          <= 1'b0;
            waited           <= '0;
            phase_clocks     <= '0;
            wait_clocks      <= '0;
            quiet            <= '0;
            word_count       <= '0;
            words            <= '0;
            latched_mode     <= 1'b0;
            latched_far_mode <= 1'b0;
            far_mode_known   <= 1'b0;
            saved            <= '0;
            step             <= SIGN_STEP;
            ones             <= '0;
            high             <= '0;
            sign             <= '0;
            magnitude        <= '0;
            code             <= '0;
            errored          <= '0;
            in_run           <= '0;
            run_bounded      <= '0;
            run_start        <= '0;
            run_length       <= '0;
            best_start       <= '0;
            best_length      <= '0;
            candidate        <= '0;
            best_target      <= '0;
            best_reach       <= '0;
            work_trim        <= '0;
            work_deskew      <= '0;
            work_slip        <= '0;
            work_delay       <= '0;
            commit           <= 1'b0;
            align_write      <= '0;
            timed_out        <= '0;
            wait_timed_out   <= '0;
            aborted          <= 1'b0;
            clock_missing    <= 1'b0;
            sampler_failed   <= '0;
            wire_failed      <= '0;
            align_failed     <= '0;
            clocks           <= '0;
        end else begin
            commit     <= 1'b0;
            word_count <= word_count + 3'd1;

            if (busy && clocks != '1)                        clocks       <= clocks + 16'd1;
            if (running && any_word && phase_clocks != '1)   phase_clocks <= phase_clocks + 16'd1;
            if (waiting && wait_clocks != '1)                wait_clocks  <= wait_clocks + 16'd1;

            // A stopped forwarded clock stops every received word. It is
            // flagged, and no phase time-out runs on without words, so no
            // sampler or wire is flagged for it.
            if (busy) begin
                if (any_word)                            quiet <= '0;
                else if (int'(quiet) != QUIET_CLOCKS)    quiet <= quiet + 1'b1;
                if (int'(quiet) == QUIET_CLOCKS - 1)     clock_missing <= 1'b1;
            end

            // A timed-out wait sets its flag and goes on waiting
            if (waiting && wait_clocks == timeout_wait)
                case (request)
                    SEND_IDLE: wait_timed_out[0] <= 1'b1;
                    SEND_PRBS: wait_timed_out[1] <= 1'b1;
                    default:   wait_timed_out[2] <= 1'b1;
                endcase

            if (busy && !far_mode_known && !gone) begin
                far_mode_known   <= 1'b1;
                latched_far_mode <= far_mode;
            end

            if (running)
                case (phase)
                    // --------------------------------------------------------
                    // Offset search, every sampler at once
                    // --------------------------------------------------------
                    OFFSET_FIRST, OFFSET_SECOND:
                        if (timeout_now) begin
                            // Time-out keeps the bits decided so far and flags all
                            if (phase == OFFSET_FIRST) timed_out[0] <= 1'b1;
                            else                       timed_out[2] <= 1'b1;
                            sampler_failed <= '1;
                            for (int s = 0; s < SAMPLERS; s++)
                                work_trim[7*s +: 7] <= {sign[s], magnitude[6*s +: 6]};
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
                                        if (counted[w] && !words_full[w]) begin
                                            words[WORD_BITS*w +: WORD_BITS] <= words[WORD_BITS*w +: WORD_BITS] + 1'b1;
                                            ones[ONES_BITS*(2*w) +: ONES_BITS]
                                                <= ones[ONES_BITS*(2*w) +: ONES_BITS]
                                                 + ONES_BITS'(sample_ones[5*(2*w) +: 5]);
                                            ones[ONES_BITS*(2*w + 1) +: ONES_BITS]
                                                <= ones[ONES_BITS*(2*w + 1) +: ONES_BITS]
                                                 + ONES_BITS'(sample_ones[5*(2*w + 1) +: 5]);
                                        end
                                    if (&words_full) stage <= JUDGE;
                                end

                                JUDGE: begin
                                    for (int s = 0; s < SAMPLERS; s++)
                                        high[s] <= ones[ONES_BITS*s +: ONES_BITS] > ONES_BITS'(HALF);
                                    stage <= DECIDE;
                                end

                                default: begin
                                    // The zero code's output sets the sign. A sampler
                                    // that keeps every bit never crossed and is flagged
                                    // at the end code.
                                    for (int s = 0; s < SAMPLERS; s++)
                                        if (step == SIGN_STEP) begin
                                            sign[s]             <= high[s];
                                            magnitude[6*s +: 6] <= '0;
                                            work_trim[7*s +: 7] <= {high[s], 6'b100000};
                                        end else begin
                                            magnitude[6*s +: 6] <= decided[6*s +: 6];
                                            work_trim[7*s +: 7] <= {sign[s], trial[6*s +: 6]};
                                            if (step == 3'd0 && decided[6*s +: 6] == 6'd63) sampler_failed[s] <= 1'b1;
                                        end
                                    waited <= '0;
                                    stage  <= SETTLE;
                                    if (step != 3'd0) step <= step - 3'd1;
                                end
                            endcase

                    // --------------------------------------------------------
                    // Deskew sweep, every wire at once
                    // --------------------------------------------------------
                    DESKEW:
                        if (timeout_now) begin
                            timed_out[1] <= 1'b1;
                            wire_failed  <= '1;
                            work_deskew  <= saved;
                        end else
                            case (stage)
                                SETTLE: begin
                                    words <= '0;
                                    if (int'(waited) == SETTLE_CLOCKS - 1) stage  <= COUNT;
                                    else                                  waited <= waited + 1'b1;
                                end

                                COUNT: begin
                                    for (int w = 0; w < WIRES; w++)
                                        if (counted[w] && !words_full[w])
                                            words[WORD_BITS*w +: WORD_BITS] <= words[WORD_BITS*w +: WORD_BITS] + 1'b1;
                                    waited <= '0;
                                    if (&words_full) stage <= FLUSH;
                                end

                                // The checker counters trail the last word by two
                                // clocks and their figures by one more
                                FLUSH:
                                    if (waited == WAIT_BITS'(1)) stage  <= JUDGE;
                                    else                         waited <= waited + 1'b1;

                                JUDGE: begin
                                    // A checker that has not locked counts nothing, so it
                                    // marks the code bad. One that locked in the last words
                                    // of the dwell has checked few or no bits, so a code
                                    // also needs min_bits checked to count as clean.
                                    for (int w = 0; w < WIRES; w++)
                                        errored[w] <= !checker_ready[w] || checker_short[w] || !checker_clean[w];
                                    stage <= DECIDE;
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
                                        code        <= code + 6'd1;
                                        work_deskew <= {WIRES{code + 6'd1}};
                                        stage       <= SETTLE;
                                    end
                                end

                                default: begin
                                    // A run still open at code 63 has no edge on its
                                    // right and was never kept. Even lengths take the
                                    // lower of the two middle codes.
                                    for (int w = 0; w < WIRES; w++)
                                        if (best_length[7*w +: 7] != 7'd0 && best_length[7*w +: 7] >= {1'b0, min_run}) begin
                                            work_deskew[6*w +: 6] <= best_start[6*w +: 6]
                                                                   + 6'((best_length[7*w +: 7] - 7'd1) >> 1);
                                        end else begin
                                            work_deskew[6*w +: 6] <= saved[6*w +: 6];
                                            wire_failed[w]        <= 1'b1;
                                        end
                                end
                            endcase

                    // --------------------------------------------------------
                    // Word alignment, every wire at once
                    // --------------------------------------------------------
                    ALIGN:
                        case (stage)
                            SEARCH:
                                if (&align_found || timeout_now) begin
                                    if (!(&align_found)) timed_out[3] <= 1'b1;
                                    candidate   <= '0;
                                    best_target <= '0;
                                    best_reach  <= '1;
                                    stage       <= CHOOSE;
                                end

                            // The target phase giving the smallest spread of
                            // word delays is found by trying all eight in turn,
                            // each judged a clock after its spread is taken
                            CHOOSE: begin
                                if (candidate != 4'd0 && (best_reach & ~tried_reach) != '0) begin
                                    best_reach  <= tried_reach;
                                    best_target <= tried;
                                end
                                candidate <= candidate + 4'd1;
                                if (candidate == 4'd8) stage <= APPLY;
                            end

                            default:
                                for (int w = 0; w < WIRES; w++) begin
                                    align_failed[w] <= !align_found[w];
                                    align_write[w]  <= align_found[w];
                                    if (align_found[w]) begin
                                        work_slip[5*w +: 5]  <= align_slip[5*w +: 5];
                                        work_delay[3*w +: 3] <= best_target - align_phase[3*w +: 3];
                                    end
                                end
                        endcase

                    default: ;
                endcase

            // ----------------------------------------------------------------
            // Phase changes
            // ----------------------------------------------------------------
            // A start latches the mode, and every result stays in the working
            // codes until the final report, when all are written at once.
            if ((phase == IDLE || phase == DONE) && start) begin
                phase            <= OFFSET_FIRST;
                waiting          <= 1'b1;
                wait_clocks      <= '0;
                quiet            <= '0;
                latched_mode     <= mode_now;
                far_mode_known   <= 1'b0;
                saved            <= deskew_now;
                work_trim        <= '0;
                work_deskew      <= deskew_now;
                work_slip        <= '0;
                work_delay       <= '0;
                align_write      <= '0;
                timed_out        <= '0;
                wait_timed_out   <= '0;
                aborted          <= 1'b0;
                clock_missing    <= 1'b0;
                sampler_failed   <= '0;
                wire_failed      <= '0;
                align_failed     <= '0;
                clocks           <= '0;
            end else if (busy && moved) begin
                phase   <= IDLE;
                waiting <= 1'b0;
                aborted <= 1'b1;
            end else if (busy && gone && !(phase == OFFSET_FIRST && waiting)) begin
                // The far side went to reset, so everything starts again
                phase          <= OFFSET_FIRST;
                waiting        <= 1'b1;
                wait_clocks    <= '0;
                work_trim      <= '0;
                work_deskew    <= saved;
                work_slip      <= '0;
                work_delay     <= '0;
                align_write    <= '0;
                timed_out      <= '0;
                sampler_failed <= '0;
                wire_failed    <= '0;
                align_failed   <= '0;
            end else if (running && !matched) begin
                // The report left the request, so the phase starts again
                waiting     <= 1'b1;
                wait_clocks <= '0;
            end else if (wait_over) begin
                waiting      <= 1'b0;
                stage        <= SETTLE;
                waited       <= '0;
                phase_clocks <= '0;
                case (phase)
                    OFFSET_FIRST, OFFSET_SECOND: begin
                        step      <= SIGN_STEP;
                        sign      <= '0;
                        magnitude <= '0;
                        work_trim <= '0;
                    end
                    DESKEW: begin
                        code        <= '0;
                        in_run      <= '0;
                        run_bounded <= '0;
                        run_start   <= '0;
                        run_length  <= '0;
                        best_start  <= '0;
                        best_length <= '0;
                        work_deskew <= '0;
                    end
                    LINK: begin
                        phase  <= DONE;
                        commit <= 1'b1;
                    end
                    default: ;
                endcase
            end else if (running) begin
                if (((phase == OFFSET_FIRST || phase == OFFSET_SECOND)
                     && (timeout_now || (stage == DECIDE && step == 3'd0)))
                    || (phase == DESKEW && (timeout_now || stage == FINISH))
                    || (phase == ALIGN && stage == APPLY)) begin
                    phase       <= phase + 3'd1;
                    waiting     <= 1'b1;
                    wait_clocks <= '0;
                end
            end
        end

endmodule

// ---------------------------------------------------------------------------
// train.sv    offset, deskew and word alignment training sequencer
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module train #(
    parameter int WIRES         = 8,
    parameter int COUNT_BITS    = 16,
    parameter int ERROR_BITS    = COUNT_BITS,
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
    input  logic [ERROR_BITS*WIRES-1:0]   checker_errors_even,
    input  logic [ERROR_BITS*WIRES-1:0]   checker_errors_odd,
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
    output logic [1:0]                    commit,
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
    logic [8*SAMPLERS-1:0]         sample_ones;
    logic [WIRES-1:0]              sample_valid;
    logic [ONES_BITS*SAMPLERS-1:0] ones;
    logic [SAMPLERS-1:0]           high;

    // Deskew sweep
    logic [5:0]                    code;
    logic [WIRES-1:0]              taking, clearing;
    logic [WIRES-1:0]              checker_ready, checker_short, checker_clean;
    logic [WIRES-1:0]              errored;
    logic [WIRES-1:0]              in_run, run_bounded, ahead, have_best;
    logic [6*WIRES-1:0]            run_centre, best_centre;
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
    logic [SAMPLERS-1:0]   sign;
    logic [5:0]            step_bit, next_bit;
    logic [7:0]            reach;
    logic                  running, matched, gone, moved;
    logic [2:0]            next_phase;
    logic                  next_waiting;
    logic                  offset_phase, deskew_phase, offset_decide, deskew_run, align_run;
    logic                  starting, aborting, restarting, unmatched, resuming, finished, fresh;

    // The ones of each word are registered as two half counts per sampler
    // and summed a word clock later. They are data only, taken while an
    // offset pass runs.
    always_ff @(posedge clock)
        if (offset_phase)
            for (int w = 0; w < WIRES; w++) begin
                sample_ones[8*(2*w) +: 8]     <= {4'($countones(rx_word[32*w +: 32] & 32'h5555_0000)),
                                                  4'($countones(rx_word[32*w +: 32] & 32'h0000_5555))};
                sample_ones[8*(2*w + 1) +: 8] <= {4'($countones(rx_word[32*w +: 32] & 32'haaaa_0000)),
                                                  4'($countones(rx_word[32*w +: 32] & 32'h0000_aaaa))};
            end

    always_ff @(posedge clock or posedge reset)
        if (reset) sample_valid <= '0;
        else       sample_valid <= rx_valid;

    assign words_wanted = deskew_phase ? WORD_BITS'(DWELL_WORDS) : WORD_BITS'(SAMPLE_WORDS);
    assign counted      = deskew_phase ? checker_valid : sample_valid;

    for (genvar w = 0; w < WIRES; w++) begin : per_wire
        assign words_full[w] = words[WORD_BITS*w +: WORD_BITS] == words_wanted;
    end

    // The working trim holds the decided magnitude bits, the bit under
    // trial and the sign, so the search keeps no copy of its own
    assign step_bit = 6'd1 << step;
    assign next_bit = (step != 3'd0) ? 6'd1 << (step - 3'd1) : 6'd0;

    for (genvar s = 0; s < SAMPLERS; s++) begin : per_sampler
        assign sign[s] = work_trim[7*s + 6];
    end

    assign target = candidate[2:0];

    // Widest word delay that the target gives any wire found, as a
    // thermometer code. The phases found are marked once, turned so that bit
    // d stands for a delay of d words from the target, and ORed downwards.
    logic [7:0] present, backwards, spread;

    always_comb begin
        present = '0;
        for (int w = 0; w < WIRES; w++)
            if (align_found[w]) present[align_phase[3*w +: 3]] = 1'b1;
    end

    for (genvar p = 0; p < 8; p++) begin : phase_found
        assign backwards[p] = present[(8 - p) % 8];
    end

    assign spread = 8'(({backwards, backwards} << target) >> 8);

    assign reach[7] = 1'b0;

    for (genvar k = 0; k < 7; k++) begin : widest
        assign reach[k] = reach[k + 1] | spread[k + 1];
    end

    assign limit_now = (phase == OFFSET_FIRST) ? timeout_first
                     : (phase == DESKEW)       ? timeout_deskew
                     : (phase == ALIGN)        ? timeout_align
                     :                           timeout_second;

    assign any_word    = |rx_valid;
    assign wait_over   = waiting && matched && wait_clocks != '0;

    assign busy          = phase != IDLE && phase != DONE;
    assign done          = phase == DONE;
    assign checker_clear = clearing;
    assign checker_take  = taking;

    always_comb
        case (phase)
            OFFSET_FIRST, OFFSET_SECOND: request = SEND_IDLE;
            DESKEW, LINK, DONE:          request = SEND_PRBS;
            ALIGN:                       request = SEND_MARKER;
            default:                     request = SEND_IDLE;
        endcase

    // Ripple compare from the lowest bit up, the highest bit that differs
    // deciding, at one gate and one multiplexer a bit
    function automatic logic below(input logic [15:0] value, input logic [15:0] bound);
        logic less;
        less = 1'b0;
        for (int i = 0; i < 16; i++)
            if (value[i] != bound[i]) less = bound[i];
        return less;
    endfunction

    // The checker counts 32 bits a word and saturates at all ones, so its
    // count falls short of min_bits when its words fall short of min_bits
    // over 32, rounded up. The compare is that much narrower, and a minimum
    // beyond the count's range is short for every checker.
    localparam int COUNTED_BITS = COUNT_BITS - 5;

    logic [11:0] min_words;
    logic        min_beyond;

    assign min_words  = {1'b0, min_bits[15:5]} + 12'(min_bits[4:0] != 5'd0);
    assign min_beyond = (min_words >> COUNTED_BITS) != '0;

    // ------------------------------------------------------------------------
    // Registered controls
    // ------------------------------------------------------------------------
    // The checker figures are registered before a code is judged, on the
    // flush clocks that end each dwell. They are data only, read at the
    // judge stage.
    always_ff @(posedge clock)
        if (deskew_phase && stage == FLUSH)
            for (int w = 0; w < WIRES; w++) begin
                checker_ready[w] <= checker_locked[w];
                checker_short[w] <= !checker_bits[COUNT_BITS*w]
                                 && (min_beyond || below(16'(checker_bits[COUNT_BITS*w + 5 +: COUNTED_BITS]),
                                                         16'(min_words[COUNTED_BITS-1:0])));
                checker_clean[w] <= checker_errors_even[ERROR_BITS*w +: ERROR_BITS] == '0
                                 && checker_errors_odd[ERROR_BITS*w +: ERROR_BITS] == '0;
            end

    // The checker's clear and take of each word come from registers, to keep
    // the sequencer's state out of the checker's paths. A wire takes exactly
    // the words it counts in a dwell. The clear starts one clock into the
    // settle and ends on its last clock, since it would drop the first word
    // taken.
    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            taking       <= '0;
            clearing     <= '0;
            align_search <= 1'b0;
        end else begin
            for (int w = 0; w < WIRES; w++) begin
                taking[w]        <= deskew_phase && running && !timeout_now
                                 && ((stage == SETTLE && int'(waited) == SETTLE_CLOCKS - 1)
                                     || (stage == COUNT && !words_full[w]
                                         && !(counted[w] && words[WORD_BITS*w +: WORD_BITS] == words_wanted - 1'b1)));
                clearing[w]      <= deskew_phase && stage == SETTLE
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
    // Sequence conditions
    // ------------------------------------------------------------------------
    // A start latches the mode. A far side that went to reset starts
    // everything again, and a report that left the request starts the phase
    // again. Each change is one condition here, so every register below
    // takes it from a single term.
    assign offset_decide = running && offset_phase && !timeout_now
                        && stage != SETTLE && stage != COUNT && stage != JUDGE;
    assign deskew_run    = running && deskew_phase && !timeout_now;
    assign align_run     = running && phase == ALIGN;

    assign starting   = (phase == IDLE || phase == DONE) && start;
    assign aborting   = busy && moved;
    assign restarting = busy && !moved && gone && !(phase == OFFSET_FIRST && waiting);
    assign unmatched  = busy && !moved && !restarting && running && !matched;
    assign resuming   = busy && !moved && !restarting && wait_over;
    assign finished   = busy && !moved && !restarting && running && matched
                     && ((offset_phase && (timeout_now || (stage == DECIDE && step == 3'd0)))
                         || (deskew_phase && (timeout_now || stage == FINISH))
                         || (phase == ALIGN && stage == APPLY));
    assign fresh      = starting || restarting;

    // ------------------------------------------------------------------------
    // Phase and waits
    // ------------------------------------------------------------------------
    // The counters stop at all ones, which is where their carry leaves
    logic [16:0] wait_next, phase_next, clocks_next;

    assign wait_next   = {1'b0, wait_clocks} + 17'd1;
    assign phase_next  = {1'b0, phase_clocks} + 17'd1;
    assign clocks_next = {1'b0, clocks} + 17'd1;

    // The phase decodes that most registers read are registered beside the
    // phase, from its next value, so that they leave flip-flops
    always_comb begin
        next_phase = phase;
        if (starting || restarting)         next_phase = OFFSET_FIRST;
        else if (aborting)                  next_phase = IDLE;
        else if (resuming && phase == LINK) next_phase = DONE;
        else if (finished)                  next_phase = phase + 3'd1;

        next_waiting = waiting;
        if (fresh || unmatched || finished) next_waiting = 1'b1;
        else if (aborting || resuming)      next_waiting = 1'b0;
    end

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            phase            <= IDLE;
            waiting          <= 1'b0;
            running          <= 1'b0;
            offset_phase     <= 1'b0;
            deskew_phase     <= 1'b0;
            wait_clocks      <= '0;
            phase_clocks     <= '0;
            word_count       <= '0;
            commit           <= '0;
            latched_mode     <= 1'b0;
            latched_far_mode <= 1'b0;
            far_mode_known   <= 1'b0;
            saved            <= '0;
        end else begin
            word_count <= word_count + 3'd1;

            // The commit is decoded by mode here, so that the latched mode
            // reaches the code sets through a register of its own
            commit[0] <= resuming && phase == LINK && !latched_mode;
            commit[1] <= resuming && phase == LINK && latched_mode;

            phase        <= next_phase;
            waiting      <= next_waiting;
            running      <= next_phase != IDLE && next_phase != DONE && !next_waiting;
            offset_phase <= next_phase == OFFSET_FIRST || next_phase == OFFSET_SECOND;
            deskew_phase <= next_phase == DESKEW;

            if (fresh || unmatched || finished) wait_clocks <= '0;
            else if (waiting && !wait_next[16]) wait_clocks <= wait_next[15:0];

            if (resuming)                                    phase_clocks <= '0;
            else if (running && any_word && !phase_next[16]) phase_clocks <= phase_next[15:0];

            if (starting) begin
                latched_mode <= mode_now;
                saved        <= deskew_now;
            end

            if (starting)                                far_mode_known <= 1'b0;
            else if (busy && !far_mode_known && !gone)   far_mode_known <= 1'b1;
            if (busy && !far_mode_known && !gone)        latched_far_mode <= far_mode;
        end

    // ------------------------------------------------------------------------
    // Status
    // ------------------------------------------------------------------------
    // Reset and a start clear the status in one place, here and with each
    // group of working codes below, since the word clock runs through reset
    always_ff @(posedge clock)
        if (reset || starting) begin
            clocks         <= '0;
            quiet          <= '0;
            clock_missing  <= 1'b0;
            aborted        <= 1'b0;
            wait_timed_out <= '0;
        end else begin
            if (busy && !clocks_next[16]) clocks <= clocks_next[15:0];

            // A stopped forwarded clock stops every received word. It is
            // flagged, and no phase time-out runs on without words, so no
            // sampler or wire is flagged for it.
            if (busy && any_word)                         quiet <= '0;
            else if (busy && int'(quiet) != QUIET_CLOCKS) quiet <= quiet + 1'b1;

            if (busy && int'(quiet) == QUIET_CLOCKS - 1) clock_missing <= 1'b1;
            if (aborting)                                aborted       <= 1'b1;

            // A timed-out wait sets its flag and goes on waiting
            if (waiting && wait_clocks == timeout_wait)
                case (request)
                    SEND_IDLE: wait_timed_out[0] <= 1'b1;
                    SEND_PRBS: wait_timed_out[1] <= 1'b1;
                    default:   wait_timed_out[2] <= 1'b1;
                endcase
        end

    always_ff @(posedge clock)
        if (reset || fresh)
            timed_out <= '0;
        else if (running)
            case (phase)
                OFFSET_FIRST:  if (timeout_now) timed_out[0] <= 1'b1;
                DESKEW:        if (timeout_now) timed_out[1] <= 1'b1;
                OFFSET_SECOND: if (timeout_now) timed_out[2] <= 1'b1;
                ALIGN:         if (stage == SEARCH && timeout_now && !(&align_found)) timed_out[3] <= 1'b1;
                default: ;
            endcase

    // ------------------------------------------------------------------------
    // Steps of each phase
    // ------------------------------------------------------------------------
    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            stage  <= SETTLE;
            waited <= '0;
            step   <= SIGN_STEP;
            code   <= '0;
        end else if (resuming) begin
            stage  <= SETTLE;
            waited <= '0;
            if (offset_phase)    step <= SIGN_STEP;
            if (deskew_phase)    code <= '0;
        end else if (running)
            case (phase)
                OFFSET_FIRST, OFFSET_SECOND:
                    if (!timeout_now)
                        case (stage)
                            SETTLE:
                                if (int'(waited) == SETTLE_CLOCKS - 1) stage  <= COUNT;
                                else                                  waited <= waited + 1'b1;
                            COUNT:
                                if (&words_full) stage <= JUDGE;
                            JUDGE:
                                stage <= DECIDE;
                            default: begin
                                waited <= '0;
                                stage  <= SETTLE;
                                if (step != 3'd0) step <= step - 3'd1;
                            end
                        endcase

                DESKEW:
                    if (!timeout_now)
                        case (stage)
                            SETTLE:
                                if (int'(waited) == SETTLE_CLOCKS - 1) stage  <= COUNT;
                                else                                  waited <= waited + 1'b1;
                            COUNT: begin
                                waited <= '0;
                                if (&words_full) stage <= FLUSH;
                            end
                            // The checker counters trail the last word by two
                            // clocks and their figures by one more
                            FLUSH:
                                if (waited == WAIT_BITS'(1)) stage  <= JUDGE;
                                else                         waited <= waited + 1'b1;
                            JUDGE:
                                stage <= DECIDE;
                            DECIDE: begin
                                waited <= '0;
                                if (code == 6'd63) begin
                                    stage <= FINISH;
                                end else begin
                                    code  <= code + 6'd1;
                                    stage <= SETTLE;
                                end
                            end
                            default: ;
                        endcase

                ALIGN:
                    case (stage)
                        SEARCH:  if (&align_found || timeout_now) stage <= CHOOSE;
                        CHOOSE:  if (candidate == 4'd8) stage <= APPLY;
                        default: ;
                    endcase

                default: ;
            endcase

    // ------------------------------------------------------------------------
    // Offset search, every sampler at once
    // ------------------------------------------------------------------------
    logic count_clear, count_step;

    assign count_clear = running && !timeout_now && (offset_phase || deskew_phase) && stage == SETTLE;
    assign count_step  = running && !timeout_now && (offset_phase || deskew_phase) && stage == COUNT;

    // Sum of a word's two half counts into a sampler's count, carry-save
    // and then ripple
    function automatic logic [ONES_BITS-1:0] add_ones(input logic [ONES_BITS-1:0] count,
                                                      input logic [3:0] lower, input logic [3:0] upper);
        logic [ONES_BITS-1:0] first, second, third, sum;
        logic                 carry;
        first  = ONES_BITS'(lower);
        second = ONES_BITS'(upper);
        third  = ((count & first) | (count & second) | (first & second)) << 1;
        first  = count ^ first ^ second;
        carry  = 1'b0;
        for (int i = 0; i < ONES_BITS; i++) begin
            sum[i] = first[i] ^ third[i] ^ carry;
            carry  = (first[i] & third[i]) | (carry & (first[i] ^ third[i]));
        end
        return sum;
    endfunction

    // Each sampler's count starts at minus one more than half the samples,
    // so its top bit clears once over half of them are ones
    localparam logic [ONES_BITS-1:0] ONES_START = ONES_BITS'(-(HALF + 1));

    always_ff @(posedge clock)
        if (reset || count_clear || count_step)
            for (int w = 0; w < WIRES; w++) begin
                if (reset || count_clear)
                    words[WORD_BITS*w +: WORD_BITS] <= '0;
                else if (count_step && counted[w] && !words_full[w])
                    words[WORD_BITS*w +: WORD_BITS] <= words[WORD_BITS*w +: WORD_BITS] + 1'b1;

                for (int h = 0; h < 2; h++)
                    if (reset || (count_clear && offset_phase))
                        ones[ONES_BITS*(2*w + h) +: ONES_BITS] <= ONES_START;
                    else if (count_step && offset_phase && counted[w] && !words_full[w])
                        ones[ONES_BITS*(2*w + h) +: ONES_BITS]
                            <= add_ones(ones[ONES_BITS*(2*w + h) +: ONES_BITS],
                                        sample_ones[8*(2*w + h) +: 4], sample_ones[8*(2*w + h) + 4 +: 4]);
            end

    always_ff @(posedge clock)
        if (reset)
            high <= '0;
        else if (running && !timeout_now && offset_phase && stage == JUDGE)
            for (int s = 0; s < SAMPLERS; s++)
                high[s] <= !ones[ONES_BITS*s + ONES_BITS - 1];

    // The zero code's output sets the sign. A sampler that keeps every bit
    // never crossed and is flagged at the end code. A time-out keeps the
    // bits decided so far and flags every sampler. Each step touches only
    // the bit it decides and the bit it tries next, so every trim bit is
    // written under an enable shared by all samplers, and the sign step's
    // first trial is bit 5 because the step's own bit is out of range.
    logic [6:0] trim_enable;
    logic       trim_clear, trim_update;

    assign trim_clear       = fresh || (resuming && offset_phase);
    assign trim_update      = running && offset_phase && (timeout_now || offset_decide);
    assign trim_enable[6]   = trim_clear || (offset_decide && step == SIGN_STEP);
    assign trim_enable[5:0] = {6{trim_clear}} | (trim_update ? step_bit : 6'd0)
                            | (offset_decide ? next_bit : 6'd0);

    always_ff @(posedge clock)
        if (reset || trim_clear || trim_enable != '0)
            for (int s = 0; s < SAMPLERS; s++)
                for (int b = 0; b < 7; b++)
                    if (reset || trim_clear)
                        work_trim[7*s + b] <= 1'b0;
                    else if (trim_enable[b])
                        work_trim[7*s + b] <= (b == 6)        ? high[s]
                                            : step_bit[b % 6] ? offset_decide && high[s] == sign[s]
                                            :                   1'b1;

    // At step 0 the magnitude decided is the trim's upper five bits and the
    // bit kept now
    always_ff @(posedge clock)
        if (reset || fresh)
            sampler_failed <= '0;
        else if (running && offset_phase && timeout_now)
            sampler_failed <= '1;
        else if (offset_decide && step == 3'd0)
            for (int s = 0; s < SAMPLERS; s++)
                if (&work_trim[7*s + 1 +: 5] && high[s] == sign[s]) sampler_failed[s] <= 1'b1;

    // ------------------------------------------------------------------------
    // Deskew sweep, every wire at once
    // ------------------------------------------------------------------------
    // Runs are held as their length and middle code. The middle moves up
    // with every second code of a run, so even lengths keep the lower of the
    // two middle codes. The best length stays put while a run grows, so the
    // run is flagged ahead of it once it has matched it, and the run and
    // best figures need no clear, being read only under these flags.
    always_ff @(posedge clock)
        if (reset || (resuming && deskew_phase)) begin
            in_run    <= '0;
            have_best <= '0;
        end else if (deskew_run && stage == DECIDE)
            for (int w = 0; w < WIRES; w++)
                if (!errored[w])
                    in_run[w] <= 1'b1;
                else begin
                    if (in_run[w] && run_bounded[w] && ahead[w]) have_best[w] <= 1'b1;
                    in_run[w] <= 1'b0;
                end

    // The figures below are data only, read under the flags above
    always_ff @(posedge clock)
        if (deskew_run)
            for (int w = 0; w < WIRES; w++)
                case (stage)
                    // A checker that has not locked counts nothing, so it
                    // marks the code bad. One that locked in the last words
                    // of the dwell has checked few or no bits, so a code
                    // also needs min_bits checked to count as clean.
                    JUDGE:
                        errored[w] <= !checker_ready[w] || checker_short[w] || !checker_clean[w];

                    // A run counts only with an errored code on its left,
                    // and only a longer run replaces the best
                    DECIDE:
                        if (!errored[w]) begin
                            if (in_run[w]) begin
                                run_length[7*w +: 7] <= run_length[7*w +: 7] + 7'd1;
                                if (!run_length[7*w]) run_centre[6*w +: 6] <= run_centre[6*w +: 6] + 6'd1;
                                if (run_length[7*w +: 7] == best_length[7*w +: 7]) ahead[w] <= 1'b1;
                            end else begin
                                run_bounded[w]       <= code != 6'd0;
                                ahead[w]             <= !have_best[w];
                                run_centre[6*w +: 6] <= code;
                                run_length[7*w +: 7] <= 7'd1;
                            end
                        end else if (in_run[w] && run_bounded[w] && ahead[w]) begin
                            best_centre[6*w +: 6] <= run_centre[6*w +: 6];
                            best_length[7*w +: 7] <= run_length[7*w +: 7];
                        end

                    default: ;
                endcase

    // A run still open at code 63 has no edge on its right and was never
    // kept
    logic             deskew_finish;
    logic [WIRES-1:0] centred;

    assign deskew_finish = deskew_run && stage != SETTLE && stage != COUNT && stage != FLUSH
                        && stage != JUDGE && stage != DECIDE;

    for (genvar w = 0; w < WIRES; w++) begin : per_wire_best
        assign centred[w] = have_best[w] && !below(16'(best_length[7*w +: 7]), 16'(min_run));
    end

    always_ff @(posedge clock)
        if (reset || (resuming && deskew_phase))
            work_deskew <= '0;
        else if (starting)
            work_deskew <= deskew_now;
        else if (restarting || (running && deskew_phase && timeout_now))
            work_deskew <= saved;
        else if (deskew_run && stage == DECIDE && code != 6'd63)
            work_deskew <= {WIRES{code + 6'd1}};
        else if (deskew_finish)
            for (int w = 0; w < WIRES; w++)
                work_deskew[6*w +: 6] <= centred[w] ? best_centre[6*w +: 6] : saved[6*w +: 6];

    always_ff @(posedge clock)
        if (reset || fresh)
            wire_failed <= '0;
        else if (running && deskew_phase && timeout_now)
            wire_failed <= '1;
        else if (deskew_finish)
            for (int w = 0; w < WIRES; w++)
                if (!centred[w]) wire_failed[w] <= 1'b1;

    // ------------------------------------------------------------------------
    // Word alignment, every wire at once
    // ------------------------------------------------------------------------
    // The target phase giving the smallest spread of word delays is found by
    // trying all eight in turn, each judged a clock after its spread is taken
    always_ff @(posedge clock)
        if (reset) begin
            candidate   <= '0;
            best_target <= '0;
            best_reach  <= '0;
        end else if (align_run)
            case (stage)
                SEARCH:
                    if (&align_found || timeout_now) begin
                        candidate   <= '0;
                        best_target <= '0;
                        best_reach  <= '1;
                    end
                CHOOSE: begin
                    if (candidate != 4'd0 && (best_reach & ~tried_reach) != '0) begin
                        best_reach  <= tried_reach;
                        best_target <= tried;
                    end
                    candidate <= candidate + 4'd1;
                end
                default: ;
            endcase

    always_ff @(posedge clock)
        if (reset || fresh) begin
            work_slip    <= '0;
            work_delay   <= '0;
            align_write  <= '0;
            align_failed <= '0;
        end else if (align_run && stage != SEARCH && stage != CHOOSE)
            for (int w = 0; w < WIRES; w++) begin
                align_failed[w] <= !align_found[w];
                align_write[w]  <= align_found[w];
                if (align_found[w]) begin
                    work_slip[5*w +: 5]  <= align_slip[5*w +: 5];
                    work_delay[3*w +: 3] <= best_target - align_phase[3*w +: 3];
                end
            end

endmodule

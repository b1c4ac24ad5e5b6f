// ---------------------------------------------------------------------------
// align_wire.sv    bit slip, word delay and marker search per wire
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module align_wire (
    input  logic        clock,
    input  logic        reset,
    input  logic [31:0] rx_word,
    input  logic        rx_valid,

    // Codes in use, and the search while training aligns
    input  logic [4:0]  slip,
    input  logic [2:0]  delay,
    input  logic        search,
    input  logic [2:0]  word_count,
    output logic        found,
    output logic [4:0]  found_slip,
    output logic [2:0]  found_phase,

    // Aligned words to the checker
    output logic [31:0] word,
    output logic        valid
);

    // ------------------------------------------------------------------------
    // Bit slip
    // ------------------------------------------------------------------------
    // Serial bit 0 is word bit 0, so a slip of s takes the word that starts s
    // bits into the previous received word. The shift code is registered,
    // so a change of search or slip reaches the shifter a clock later.
    logic [31:0] previous;
    logic [4:0]  offset, offset_next, select;
    logic [31:0] slipped;
    logic [31:0] latest;
    logic [4:0]  latest_select;
    logic        seen;

    // Funnel shifter, widest step first so that each level keeps only
    // the bits that the later levels can still reach
    logic [47:0] by_sixteen;
    logic [39:0] by_eight;
    logic [35:0] by_four;
    logic [33:0] by_two;

    assign by_sixteen = select[4] ? {rx_word, previous[31:16]} : {rx_word[15:0], previous};
    assign by_eight   = select[3] ? by_sixteen[47:8] : by_sixteen[39:0];
    assign by_four    = select[2] ? by_eight[39:4]   : by_eight[35:0];
    assign by_two     = select[1] ? by_four[35:2]    : by_four[33:0];
    assign slipped    = select[0] ? by_two[32:1]     : by_two[31:0];

    always_ff @(posedge clock or posedge reset)
        if (reset) select <= '0;
        else       select <= search ? offset_next : slip;

    // The word registers hold data only and have no reset, to save area
    always_ff @(posedge clock)
        if (rx_valid) begin
            previous      <= rx_word;
            latest        <= slipped;
            latest_select <= select;
        end

    always_ff @(posedge clock or posedge reset)
        if (reset) seen <= 1'b0;
        else       seen <= rx_valid;

    // ------------------------------------------------------------------------
    // Word delay
    // ------------------------------------------------------------------------
    // Three stages of one, two and four words, each taken or passed by one
    // bit of the delay, make the seven-word line with three selects in place
    // of an eight-way one. The line moves every word clock, so a delay of d
    // words holds while words arrive on every clock, as they do once the FIFO
    // runs. After the delay changes, the stages pass words of the old setting
    // for up to seven word clocks. The word taken from the line is registered
    // ahead of the checker.
    logic [31:0]  one_word;
    logic [63:0]  two_words;
    logic [127:0] four_words;
    logic [31:0]  after_one, after_two, after_four;

    assign after_one  = delay[0] ? one_word           : latest;
    assign after_two  = delay[1] ? two_words[63:32]   : after_one;
    assign after_four = delay[2] ? four_words[127:96] : after_two;

    always_ff @(posedge clock) begin
        one_word   <= latest;
        two_words  <= {two_words[31:0], after_one};
        four_words <= {four_words[95:0], after_two};
        word       <= after_four;
    end

    always_ff @(posedge clock or posedge reset)
        if (reset) valid <= 1'b0;
        else       valid <= seen;

    // ------------------------------------------------------------------------
    // Marker search, one offset a word
    // ------------------------------------------------------------------------
    // The slipped word is registered, so a hit is seen one word after its
    // offset was chosen. A hit holds the offset, and the first word taken
    // there again must hit with the same phase (word count less the marker
    // number) to confirm it. Otherwise the scan goes on from the next offset.
    // The marker compare and the phase are registered with the word, the
    // phase from the word count of the next clock, when the word is judged,
    // so the search starts from flip-flops.
    logic [31:0] expected;
    logic        marked, hit;
    logic [2:0]  marked_phase, phase_now;
    logic        holding;

    marker_word reference (.number(slipped[15:13]), .word(expected));

    always_ff @(posedge clock)
        if (rx_valid) begin
            marked       <= slipped == expected;
            marked_phase <= word_count + 3'd1 - slipped[15:13];
        end

    assign hit       = seen && marked;
    assign phase_now = marked_phase;

    always_comb begin
        offset_next = offset;
        if (!search)
            offset_next = '0;
        else if (!found && seen) begin
            if (!holding)
                offset_next = hit ? latest_select : offset + 5'd1;
            else if (latest_select == offset && !(hit && phase_now == found_phase))
                offset_next = offset + 5'd1;
        end
    end

    always_ff @(posedge clock or posedge reset)
        if (reset) begin
            offset      <= '0;
            holding     <= 1'b0;
            found       <= 1'b0;
            found_slip  <= '0;
            found_phase <= '0;
        end else begin
            offset <= offset_next;
            if (!search) begin
                holding <= 1'b0;
                found   <= 1'b0;
            end else if (!found && seen) begin
                if (!holding) begin
                    if (hit) begin
                        holding     <= 1'b1;
                        found_slip  <= latest_select;
                        found_phase <= phase_now;
                    end
                end else if (latest_select == offset) begin
                    if (hit && phase_now == found_phase) found   <= 1'b1;
                    else                                 holding <= 1'b0;
                end
            end
        end

endmodule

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

    assign slipped = 32'({rx_word, previous} >> select);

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
    // The line moves every word clock, so a delay of d words holds while
    // words arrive on every clock, as they do once the FIFO runs. The word
    // taken from it is registered ahead of the checker.
    logic [32*7-1:0] history;

    always_ff @(posedge clock) begin
        history <= {history[32*6-1:0], latest};
        word    <= (delay == 3'd0) ? latest : history[32*(int'(delay) - 1) +: 32];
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
    logic [31:0] expected;
    logic        hit;
    logic [2:0]  phase_now;
    logic        holding;

    marker_word reference (.number(latest[15:13]), .word(expected));

    assign hit       = seen && latest == expected;
    assign phase_now = word_count - latest[15:13];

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

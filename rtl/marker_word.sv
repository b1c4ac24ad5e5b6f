// ---------------------------------------------------------------------------
// marker_word.sv    alignment marker word of one word number
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module marker_word (
    input  logic [2:0]  number,
    output logic [31:0] word
);

    // Serial bits 0 to 11 are ones, a run that PRBS7 never holds (its longest
    // are seven ones and six zeros). Bit 12 and the last bit are zeros, so the
    // run stays twelve long across word boundaries, and no other run in the
    // cycle reaches eight. The number and its complement follow, then a fixed
    // alternating tail. Every window of a marker cycle at a nonzero bit
    // offset differs from every marker in at least four bits.
    assign word = {12'b0101_0101_0101, 1'b0, ~number, number, 1'b0, 12'hfff};

endmodule

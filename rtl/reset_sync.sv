// ---------------------------------------------------------------------------
// reset_sync.sv    reset release synchronised to one clock
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_sync (
    input  logic clock,
    input  logic reset,
    output logic reset_out
);

    logic held;

    // Kept, so that synthesis does not merge the releases of separate
    // blocks into one with all their loads
    (* keep *)
    always_ff @(posedge clock or posedge reset)
        if (reset) {reset_out, held} <= 2'b11;
        else       {reset_out, held} <= {held, 1'b0};

endmodule

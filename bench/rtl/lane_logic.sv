// ---------------------------------------------------------------------------
// lane_logic.sv    one-wire transmit and receive logic for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

// Icarus runs one simulation per ngspice process, so the transmit and receive
// logic share this top and a single d_cosim instance. ivlng passes at most 32
// bits per port and maps the first node of a vector to its highest bit.
module lane_logic (
    input  logic        clk250,
    input  logic        clk125,
    input  logic        reset,
    input  logic        write_clock,
    input  logic [15:0] rx_data,
    output logic [15:0] tx_data,
    output logic        locked,
    output logic        errored,
    output logic        overflow,
    output logic        underflow,
    output logic        enough
);

    lane_tx_logic transmit (
        .clk250 (clk250),
        .clk125 (clk125),
        .reset  (reset),
        .data   (tx_data)
    );

    lane_rx_logic receive (
        .data        (rx_data),
        .write_clock (write_clock),
        .clk250      (clk250),
        .clk125      (clk125),
        .reset       (reset),
        .locked      (locked),
        .errored     (errored),
        .overflow    (overflow),
        .underflow   (underflow),
        .enough      (enough)
    );

endmodule

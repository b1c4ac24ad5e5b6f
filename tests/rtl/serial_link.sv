// ---------------------------------------------------------------------------
// serial_link.sv    16-bit shifter pair standing in for the 16:2 trees
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module serial_link #(
    parameter int ROTATION = 0
) (
    input  logic        bit_clock,
    input  logic [15:0] half,
    output logic [15:0] word,
    output logic        write_clock
);

    logic [3:0]  transmit_count = '0, receive_count = '0;
    logic [15:0] transmit_shift = '0, receive_shift = '0;
    logic        serial;

    initial begin
        word        = '0;
        write_clock = 1'b0;
    end

    // Transmit, bit 0 first
    assign serial = transmit_shift[0];

    always @(posedge bit_clock) begin
        transmit_shift <= transmit_count == 0 ? half : transmit_shift >> 1;
        transmit_count <= transmit_count + 1;
    end

    // Receive, window moved by ROTATION bits
    // The write clock rises eight bits after the word changes, the way the
    // wire's own divided clock would.
    always @(negedge bit_clock) begin : receive
        logic [15:0] next;
        next = {serial, receive_shift[15:1]};
        receive_shift <= next;
        if (receive_count == 4'(15 + ROTATION)) begin
            word        <= next;
            write_clock <= 1'b0;
        end
        if (receive_count == 4'(7 + ROTATION)) write_clock <= 1'b1;
        receive_count <= receive_count + 1;
    end

endmodule

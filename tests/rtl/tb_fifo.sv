// ---------------------------------------------------------------------------
// tb_fifo.sv    rx_fifo with the write clock phase swept while data flows
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

// ----------------------------------------------------------------------------
// One FIFO, its write clock and a sequence check
// ----------------------------------------------------------------------------
module fifo_case #(
    parameter      NAME   = "phase",
    parameter int  START  = 0,
    parameter int  PERIOD = 4000,
    parameter int  SWEEP  = 1
) (
    input  logic clk250,
    input  logic reset,
    input  int   cycles
);

    logic        write_clock = 0;
    logic [15:0] write_data  = '0;
    logic [15:0] read_data;
    logic        read_valid, overflow, underflow;

    // Write clock phase in ps against clk250, per write cycle
    // Up in 16 ps steps every four cycles to 1008 ps, a jump back to 0, a
    // jump up again, then down in 16 ps steps, which is what a deskew sweep
    // and a code reload do to the wire's divided clock.
    function automatic int offset(input int k);
        if (!SWEEP || k < 100) return 0;
        if (k < 356)           return 16 * ((k - 100) / 4);
        if (k < 456)           return 1008;
        if (k < 556)           return 0;
        if (k < 656)           return 1008;
        if (k < 912)           return 1008 - 16 * ((k - 656) / 4);
        return 0;
    endfunction

    initial begin
        for (int k = 0; k < cycles; k++) begin
            #(longint'(START + PERIOD * k + offset(k)) - longint'($time)) write_clock = 1;
            #2000 write_clock = 0;
        end
    end

    always @(posedge write_clock) write_data <= write_data + 1;

    rx_fifo fifo (.write_clock(write_clock), .write_enable(1'b1), .write_data(write_data),
                  .read_clock(clk250), .reset(reset), .read_data(read_data),
                  .read_valid(read_valid), .overflow(overflow), .underflow(underflow));

    int          words = 0, lost = 0, unknown = 0;
    logic [15:0] expected;

    always @(posedge clk250) if (!reset) begin
        if ($isunknown({read_data, read_valid, overflow, underflow})) unknown++;
        if (read_valid) begin
            if (words > 0 && read_data != expected) lost++;
            expected = read_data + 1;
            words++;
        end
    end

    final $display("fifo case=%0s start=%0d period=%0d words=%0d lost=%0d overflow=%0d underflow=%0d unknown=%0d",
                   NAME, START, PERIOD, words, lost, overflow, underflow, unknown);

endmodule

// ----------------------------------------------------------------------------
// Start phases across one period, and two rate errors
// ----------------------------------------------------------------------------
module tb_fifo;

    localparam int CYCLES = 1000;

    logic clk250 = 0, reset = 0;
    int   cycles = CYCLES + 100;

    always #2000 clk250 = ~clk250;

    // A real edge, so that the asynchronous resets fire before any clock
    initial begin
        #1     reset = 1;
        #9999  reset = 0;
        #(CYCLES * 4000) $finish;
    end

    // Start phases 0 to 3750 ps, with the edges next to clk250 included
    for (genvar p = 0; p < 16; p++) begin : sweep
        fifo_case #(.NAME("sweep"), .START(2000 + 250 * p)) phase_case (.clk250(clk250), .reset(reset), .cycles(cycles));
    end
    fifo_case #(.NAME("sweep"), .START(2001)) edge_late  (.clk250(clk250), .reset(reset), .cycles(cycles));
    fifo_case #(.NAME("sweep"), .START(5999)) edge_early (.clk250(clk250), .reset(reset), .cycles(cycles));

    // A write clock 1 % fast or slow must raise its flag
    fifo_case #(.NAME("fast"), .START(3000), .PERIOD(3960), .SWEEP(0)) fast (.clk250(clk250), .reset(reset), .cycles(cycles));
    fifo_case #(.NAME("slow"), .START(3000), .PERIOD(4040), .SWEEP(0)) slow (.clk250(clk250), .reset(reset), .cycles(cycles));

endmodule

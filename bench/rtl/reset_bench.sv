// ---------------------------------------------------------------------------
// reset_bench.sv    unknown outputs of foyer_logic after reset
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_bench;

    localparam int WIRES    = 8;
    localparam int WATCHDOG = 6000;      // word clocks allowed for the training

    // Inputs held at known values: idle receive words of all zeros, always
    // valid, and the sideband looped back, so the transmitters follow the
    // side's own request and its report answers it
    logic                   clock = 1'b0, reset = 1'b0, mode = 1'b1;
    logic [7:0]             address = '0;
    logic [31:0]            write_data = '0;
    logic                   write_enable = 1'b0;
    logic [32*WIRES-1:0]    rx_word = '0;
    logic [WIRES-1:0]       rx_valid = '1, fifo_overflow = '0, fifo_underflow = '0;

    logic [31:0]            read_data;
    logic                   busy, done;
    logic [32*WIRES-1:0]    tx_word;
    logic [WIRES-1:0]       tx_idle, tx_marker;
    logic [1:0]             side_request, side_report, far_request, far_report;
    logic                   side_mode, far_mode;
    logic [7*WIRES-1:0]     trim_even, trim_odd;
    logic [6*WIRES-1:0]     deskew;

    foyer_logic dut (.*);

    assign far_request = side_request;
    assign far_report  = side_report;
    assign far_mode    = side_mode;

    always #4000 clock = ~clock;

    // Every output of foyer_logic, in port order
    logic [31 + 2 + 5 + 34*WIRES + 14*WIRES + 6*WIRES:0] outputs;
    logic [$bits(outputs)-1:0]                        unknown = '0;
    int                                               samples = 0;

    assign outputs = {read_data, busy, done, side_request, side_report, side_mode, tx_word, tx_idle, tx_marker,
                      trim_even, trim_odd, deskew};

    task automatic sample();
        @(negedge clock);
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        samples++;
    endtask

    task automatic write_register(input logic [7:0] where, input logic [31:0] value);
        @(negedge clock);
        address      = where;
        write_data   = value;
        write_enable = 1'b1;
        sample();
        write_enable = 1'b0;
    endtask

    initial begin : run
        int waited;

        // Reset asserted with the clock running, then released
        #1000 reset = 1'b1;
        repeat (2) @(negedge clock);
        repeat (8) sample();
        reset = 1'b0;
        repeat (64) sample();

        // A training on the held inputs, and a read of every address
        write_register(8'h00, 32'h1);
        waited = 0;
        while (done !== 1'b1 && waited < WATCHDOG) begin
            sample();
            waited++;
        end
        for (int a = 0; a < 256; a++) begin
            address = 8'(a);
            sample();
        end
        mode = 1'b0;
        repeat (8) sample();

        $display("samples = %0d", samples);
        $display("training_ended = %0d", done === 1'b1);
        $display("outputs_checked = %0d", $bits(outputs));
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

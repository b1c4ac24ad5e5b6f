// ---------------------------------------------------------------------------
// register_tasks.svh    register map and bus tasks of the benches
// ---------------------------------------------------------------------------
// Included inside a bench module that drives clock, address, write_data and
// write_enable of one foyer_logic and reads its read_data.

// Registers
localparam logic [7:0] CONTROL        = 8'h00;
localparam logic [7:0] STATUS         = 8'h01;
localparam logic [7:0] SAMPLER_FAIL   = 8'h02;
localparam logic [7:0] WIRE_FAIL      = 8'h03;
localparam logic [7:0] FIFO_FLAGS     = 8'h04;
localparam logic [7:0] TRAINED        = 8'h05;
localparam logic [7:0] TRAIN_CLOCKS   = 8'h06;
localparam logic [7:0] ALIGN_FAIL     = 8'h07;
localparam logic [7:0] MIN_RUN        = 8'h08;
localparam logic [7:0] TIMEOUT_FIRST  = 8'h09;
localparam logic [7:0] TIMEOUT_DESKEW = 8'h0a;
localparam logic [7:0] TIMEOUT_SECOND = 8'h0b;
localparam logic [7:0] SIDEBAND       = 8'h0c;
localparam logic [7:0] MIN_BITS       = 8'h0d;
localparam logic [7:0] TIMEOUT_ALIGN  = 8'h0e;
localparam logic [7:0] TIMEOUT_WAIT   = 8'h0f;
localparam logic [7:0] CODES          = 8'h10;

// ---------------------------------------------------------------------------
// Bus
// ---------------------------------------------------------------------------
// Both start on a falling edge, so the logic takes the bus on the rising
// edge between. The logic registers the bus before its decode, so a write
// other than a start lands a clock later, and a read returns its word two
// clocks after the address is applied.
task automatic write_register(input logic [7:0] where, input logic [31:0] value);
    @(negedge clock);
    address      = where;
    write_data   = value;
    write_enable = 1'b1;
    @(negedge clock);
    write_enable = 1'b0;
endtask

task automatic read_register(input logic [7:0] where, output logic [31:0] value);
    @(negedge clock);
    address      = where;
    write_enable = 1'b0;
    repeat (2) @(negedge clock);
    value = read_data;
endtask

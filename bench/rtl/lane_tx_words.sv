// ---------------------------------------------------------------------------
// lane_tx_words.sv    transmit halves printed for the analog lane
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module lane_tx_words;

    localparam int PERIOD  = 4000;
    localparam int LAG     = 200;
    localparam int RELEASE = 5 * PERIOD + 1000;

    logic        clk250 = 0, clk125 = 0, reset = 0;
    logic [15:0] data;
    int          count;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // clk125 toggles a divider delay after each clk250 rise, so it rises
    // after every second one.
    always #(PERIOD / 2) clk250 = ~clk250;
    always @(posedge clk250) clk125 <= #LAG ~clk125;

    lane_tx_logic transmit (
        .clk250 (clk250),
        .clk125 (clk125),
        .reset  (reset),
        .data   (data)
    );

    // ------------------------------------------------------------------------
    // Reset and halves
    // ------------------------------------------------------------------------
    // Reset rises at 1 ps, because a level set at time zero gives the
    // asynchronous resets no edge. Each half is read 1 ps before the clk250
    // rise that ends its period.
    initial begin
        if (!$value$plusargs("count=%d", count)) $fatal(1, "lane_tx_words needs +count=N");
        if (count < 1) $fatal(1, "+count=%0d is not a positive count", count);

        #1 reset = 1;
        #(RELEASE - 1) reset = 0;

        repeat (count) begin
            @(posedge clk250);
            #(PERIOD - 1) $display("half %h", data);
        end
        $finish;
    end

endmodule

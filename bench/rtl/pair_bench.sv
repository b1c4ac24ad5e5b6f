// ---------------------------------------------------------------------------
// pair_bench.sv    two chiplets training each other through the sideband
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

// ---------------------------------------------------------------------------
// One chiplet's logic with its register bus
// ---------------------------------------------------------------------------
module pair_side #(
    parameter int WIRES = 8
) (
    input  logic                   clock,
    output logic [32*WIRES-1:0]    tx_word,
    output logic [WIRES-1:0]       tx_idle,
    output logic [WIRES-1:0]       tx_marker,
    output logic [7*WIRES-1:0]     trim_even,
    output logic [7*WIRES-1:0]     trim_odd,
    output logic [6*WIRES-1:0]     deskew,
    input  logic [32*WIRES-1:0]    rx_word,
    input  logic [WIRES-1:0]       rx_valid,
    input  logic [WIRES-1:0]       fifo_overflow,
    input  logic [WIRES-1:0]       fifo_underflow,
    output logic [1:0]             side_request,
    output logic [1:0]             side_report,
    output logic                   side_mode,
    input  logic [1:0]             far_request,
    input  logic [1:0]             far_report,
    input  logic                   far_mode
);

    logic          reset = 1'b1, mode = 1'b1;
    logic [7:0]    address = '0;
    logic [31:0]   write_data = '0;
    logic          write_enable = 1'b0;
    logic [31:0]   read_data;
    logic          busy, done;

    foyer_logic #(.WIRES(WIRES)) dut (.*);

`include "bench/rtl/register_tasks.svh"

    // ------------------------------------------------------------------------
    // Probes of the sequencer
    // ------------------------------------------------------------------------
    // The phase and stage codes copy the sequencer's own and must follow any
    // change there.
    localparam logic [2:0] OFFSET_FIRST  = 3'd1;
    localparam logic [2:0] DESKEW        = 3'd2;
    localparam logic [2:0] OFFSET_SECOND = 3'd3;
    localparam logic [2:0] ALIGN         = 3'd4;
    localparam logic [2:0] COUNT         = 3'd1;

    logic [2:0]          phase, stage, step;
    logic [5:0]          code;
    logic                running, waiting;
    logic [32*WIRES-1:0] aligned;
    logic                clock_missing, waited_too_long, aborted;
    logic                counting_offset, counting_deskew;

    assign phase           = dut.sequencer.phase;
    assign stage           = dut.sequencer.stage;
    assign step            = dut.sequencer.step;
    assign code            = dut.sequencer.code;
    assign running         = dut.sequencer.running;
    assign waiting         = dut.sequencer.waiting;
    assign aligned         = dut.aligned_word;
    assign clock_missing   = dut.clock_missing;
    assign waited_too_long = |dut.wait_timed_out;
    assign aborted         = dut.aborted;
    assign counting_offset = running && (phase == OFFSET_FIRST || phase == OFFSET_SECOND) && stage == COUNT;
    assign counting_deskew = running && phase == DESKEW && stage == COUNT;

    // ------------------------------------------------------------------------
    // Host
    // ------------------------------------------------------------------------
    // Released on the falling edge, then started as a host would
    task automatic release_and_start();
        @(negedge clock);
        reset = 1'b0;
        repeat (4) @(negedge clock);
        write_register(CONTROL, 32'h1);
    endtask

    // Both modes' sets as the code registers read them
    task automatic code_sets(output logic [32*2*WIRES-1:0] value);
        logic [31:0] word;
        for (int r = 0; r < 2 * WIRES; r++) begin
            read_register(CODES + 8'(r), word);
            value[32*r +: 32] = word;
        end
    endtask

    // Every code in use, bit slips and word delays included
    task automatic codes(output logic [28*WIRES-1:0] value);
        value = {trim_even, trim_odd, deskew, dut.slip, dut.delay};
    endtask

endmodule

// ---------------------------------------------------------------------------
// Bench
// ---------------------------------------------------------------------------
module pair_bench;

    localparam int WIRES    = 8;
    localparam int HALF_A   = 4000;
    localparam int HALF_B   = 4000;
    localparam int LAG_B    = 2700;      // B's word clock against A's
    localparam int WINDOW   = 16;        // word clocks a marker may take to leave the checker

    logic                   clock_a = 1'b0, clock_b = 1'b0;
    logic                   running_a = 1'b1, running_b = 1'b1;
    logic                   forwarding_a = 1'b1, forwarding_b = 1'b1;

    logic [32*WIRES-1:0]    tx_word_a, tx_word_b, rx_word_a, rx_word_b;
    logic [WIRES-1:0]       tx_idle_a, tx_idle_b, tx_marker_a, tx_marker_b;
    logic [WIRES-1:0]       rx_valid_a, rx_valid_b, rx_idle_a, rx_idle_b, rx_marker_a, rx_marker_b;
    logic [WIRES-1:0]       overflow_a, overflow_b, underflow_a, underflow_b;
    logic [7*WIRES-1:0]     trim_even_a, trim_even_b, trim_odd_a, trim_odd_b;
    logic [6*WIRES-1:0]     deskew_a, deskew_b;
    logic [1:0]             request_a, request_b, report_a, report_b;
    logic                   mode_a, mode_b;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // A clock that is not running holds its level, and its forwarded copy
    // with it.
    initial forever begin
        #(HALF_A);
        if (running_a) clock_a = ~clock_a;
    end

    initial begin
        #(LAG_B);
        forever begin
            #(HALF_B);
            if (running_b) clock_b = ~clock_b;
        end
    end

    // ------------------------------------------------------------------------
    // Sideband wires
    // ------------------------------------------------------------------------
    // Each wire has its own flight time, so the bits of a two-bit change
    // arrive 0.6 ns apart.
    logic [1:0] request_at_a, request_at_b, report_at_a, report_at_b;
    logic       mode_at_a, mode_at_b;

    assign #1500 request_at_b[0] = request_a[0];
    assign #2100 request_at_b[1] = request_a[1];
    assign #1500 report_at_b[0]  = report_a[0];
    assign #2100 report_at_b[1]  = report_a[1];
    assign #1800 mode_at_b       = mode_a;
    assign #2100 request_at_a[0] = request_b[0];
    assign #1500 request_at_a[1] = request_b[1];
    assign #2100 report_at_a[0]  = report_b[0];
    assign #1500 report_at_a[1]  = report_b[1];
    assign #1800 mode_at_a       = mode_b;

    // ------------------------------------------------------------------------
    // Two sides, crossed
    // ------------------------------------------------------------------------
    pair_side #(.WIRES(WIRES)) side_a (
        .clock          (clock_a),
        .tx_word        (tx_word_a),
        .tx_idle        (tx_idle_a),
        .tx_marker      (tx_marker_a),
        .trim_even      (trim_even_a),
        .trim_odd       (trim_odd_a),
        .deskew         (deskew_a),
        .rx_word        (rx_word_a),
        .rx_valid       (rx_valid_a),
        .fifo_overflow  (overflow_a),
        .fifo_underflow (underflow_a),
        .side_request   (request_a),
        .side_report    (report_a),
        .side_mode      (mode_a),
        .far_request    (request_at_a),
        .far_report     (report_at_a),
        .far_mode       (mode_at_a)
    );

    pair_side #(.WIRES(WIRES)) side_b (
        .clock          (clock_b),
        .tx_word        (tx_word_b),
        .tx_idle        (tx_idle_b),
        .tx_marker      (tx_marker_b),
        .trim_even      (trim_even_b),
        .trim_odd       (trim_odd_b),
        .deskew         (deskew_b),
        .rx_word        (rx_word_b),
        .rx_valid       (rx_valid_b),
        .fifo_overflow  (overflow_b),
        .fifo_underflow (underflow_b),
        .side_request   (request_b),
        .side_report    (report_b),
        .side_mode      (mode_b),
        .far_request    (request_at_b),
        .far_report     (report_at_b),
        .far_mode       (mode_at_b)
    );

    pair_phy #(.WIRES(WIRES), .DIRECTION(0)) a_to_b (
        .near_clock     (clock_a),
        .forwarding     (forwarding_a),
        .tx_word        (tx_word_a),
        .tx_idle        (tx_idle_a),
        .tx_marker      (tx_marker_a),
        .far_clock      (clock_b),
        .trim_even      (trim_even_b),
        .trim_odd       (trim_odd_b),
        .deskew         (deskew_b),
        .rx_word        (rx_word_b),
        .rx_valid       (rx_valid_b),
        .fifo_overflow  (overflow_b),
        .fifo_underflow (underflow_b),
        .rx_idle        (rx_idle_b),
        .rx_marker      (rx_marker_b)
    );

    pair_phy #(.WIRES(WIRES), .DIRECTION(1)) b_to_a (
        .near_clock     (clock_b),
        .forwarding     (forwarding_b),
        .tx_word        (tx_word_b),
        .tx_idle        (tx_idle_b),
        .tx_marker      (tx_marker_b),
        .far_clock      (clock_a),
        .trim_even      (trim_even_a),
        .trim_odd       (trim_odd_a),
        .deskew         (deskew_a),
        .rx_word        (rx_word_a),
        .rx_valid       (rx_valid_a),
        .fifo_overflow  (overflow_a),
        .fifo_underflow (underflow_a),
        .rx_idle        (rx_idle_a),
        .rx_marker      (rx_marker_a)
    );

    int failures = 0, checks = 0, cases = 0;
    int misses_printed = 0;
    int watchdog = 20000;                // word clocks allowed for one training after the last event

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (misses_printed < 40) $display("  miss: %s", what);
            misses_printed++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Assertions on what each receiver counts
    // ------------------------------------------------------------------------
    // Sampled on the rising edge, where the sequencer takes the word that the
    // PHY presented. Its ones are registered and counted a clock later, so
    // an offset count is judged against the word one clock older, and any
    // bit sent out of idle counts against it. A marker may still sit in the
    // alignment and checker pipeline for WINDOW word clocks after it arrived.
    int               offset_hits_a = 0, offset_hits_b = 0, deskew_hits_a = 0, deskew_hits_b = 0;
    int               marker_age_a = WINDOW, marker_age_b = WINDOW;
    int               restarts_a = 0, restarts_b = 0;
    logic [WIRES-1:0] data_before_a = '0, data_before_b = '0;
    logic             started_a = 1'b0, started_b = 1'b0;

    always @(posedge clock_a) begin
        marker_age_a = (|(rx_marker_a & rx_valid_a)) ? 0 : (marker_age_a < WINDOW ? marker_age_a + 1 : WINDOW);
        if (side_a.counting_offset && |data_before_a) offset_hits_a++;
        if (side_a.counting_deskew && marker_age_a < WINDOW) deskew_hits_a++;
        data_before_a = rx_valid_a & ~rx_idle_a;
    end

    always @(posedge clock_b) begin
        marker_age_b = (|(rx_marker_b & rx_valid_b)) ? 0 : (marker_age_b < WINDOW ? marker_age_b + 1 : WINDOW);
        if (side_b.counting_offset && |data_before_b) offset_hits_b++;
        if (side_b.counting_deskew && marker_age_b < WINDOW) deskew_hits_b++;
        data_before_b = rx_valid_b & ~rx_idle_b;
    end

    // Restarts from the first phase, as the far side went off
    always @(negedge clock_a) begin
        if (started_a && side_a.phase === side_a.OFFSET_FIRST && side_a.waiting === 1'b1) restarts_a++;
        started_a = side_a.running === 1'b1 || (side_a.phase !== side_a.OFFSET_FIRST && side_a.busy === 1'b1);
    end

    always @(negedge clock_b) begin
        if (started_b && side_b.phase === side_b.OFFSET_FIRST && side_b.waiting === 1'b1) restarts_b++;
        started_b = side_b.running === 1'b1 || (side_b.phase !== side_b.OFFSET_FIRST && side_b.busy === 1'b1);
    end

    task automatic check_counting(input string name);
        check(offset_hits_a == 0, $sformatf("%s: A counted %0d offset words while B's transmitters were not idle", name, offset_hits_a));
        check(offset_hits_b == 0, $sformatf("%s: B counted %0d offset words while A's transmitters were not idle", name, offset_hits_b));
        check(deskew_hits_a == 0, $sformatf("%s: A counted deskew words with markers arriving on %0d clocks", name, deskew_hits_a));
        check(deskew_hits_b == 0, $sformatf("%s: B counted deskew words with markers arriving on %0d clocks", name, deskew_hits_b));
        offset_hits_a = 0;
        offset_hits_b = 0;
        deskew_hits_a = 0;
        deskew_hits_b = 0;
    endtask

    // ------------------------------------------------------------------------
    // Case steps
    // ------------------------------------------------------------------------
    task automatic hold_resets();
        side_a.reset = 1'b1;
        side_b.reset = 1'b1;
        running_a    = 1'b1;
        running_b    = 1'b1;
        forwarding_a = 1'b1;
        forwarding_b = 1'b1;
        repeat (8) @(negedge clock_a);
        restarts_a   = 0;
        restarts_b   = 0;
    endtask

    // Both done, or the watchdog, counted in A's word clocks
    task automatic wait_done(input int limit, output int waited);
        waited = 0;
        while (!(side_a.done === 1'b1 && side_b.done === 1'b1) && waited < limit) begin
            @(negedge clock_a);
            waited++;
        end
    endtask

    // Aligned words of every wire against the sent words, over WINDOW word
    // clocks: each must equal a sent word, every wire the same index, and
    // the index one more on every clock.
    task automatic check_aligned(input string name, input string side, input int count);
        int index [0:WIRES-1];
        int found, previous, matched;
        logic [31:0] word;
        previous = -1;
        matched  = 0;
        for (int t = 0; t < WINDOW; t++) begin
            if (side == "A") @(negedge clock_a);
            else             @(negedge clock_b);
            for (int w = 0; w < WIRES; w++) begin
                index[w] = -1;
                found    = 0;
                word     = (side == "A") ? side_a.aligned[32*w +: 32] : side_b.aligned[32*w +: 32];
                for (int n = count - 100; n < count; n++)
                    if (n >= 0 && word === ((side == "A") ? b_to_a.sent_word(w, n) : a_to_b.sent_word(w, n))) begin
                        index[w] = n;
                        found++;
                    end
                if (found == 1 && index[w] == index[0] && (previous < 0 || index[w] == previous + 1)) matched++;
            end
            previous = index[0];
            count    = count + 1;
        end
        check(matched == WINDOW * WIRES,
              $sformatf("%s: %0d of %0d aligned words into %s match the word sent with the same index",
                        name, matched, WINDOW * WIRES, side));
    endtask

    // Status of one side, then its codes against the eyes and offsets of the
    // model: deskew within a step of the middle of both samplers' eyes, trims
    // within one LSB and the dither of the offset
    task automatic check_side(input string name, input string side);
        logic [31:0] samplers, wires, trained;
        logic [7*WIRES-1:0] even, odd;
        logic [6*WIRES-1:0] codes;
        real distance, residual, worst_distance, worst_residual;
        if (side == "A") begin
            side_a.read_register(side_a.SAMPLER_FAIL, samplers);
            side_a.read_register(side_a.WIRE_FAIL, wires);
            side_a.read_register(side_a.TRAINED, trained);
            {even, odd, codes} = {trim_even_a, trim_odd_a, deskew_a};
        end else begin
            side_b.read_register(side_b.SAMPLER_FAIL, samplers);
            side_b.read_register(side_b.WIRE_FAIL, wires);
            side_b.read_register(side_b.TRAINED, trained);
            {even, odd, codes} = {trim_even_b, trim_odd_b, deskew_b};
        end
        check(samplers[15:0] === 16'h0 && wires[7:0] === 8'h0 && trained[7:0] === 8'hff,
              $sformatf("%s: %s sampler flags %h, wire flags %h, trained %h", name, side, samplers[15:0], wires[7:0], trained[7:0]));
        worst_distance = 0.0;
        worst_residual = 0.0;
        for (int w = 0; w < WIRES; w++) begin
            distance = (side == "A") ? b_to_a.centre_distance_ps(w, codes[6*w +: 6]) : a_to_b.centre_distance_ps(w, codes[6*w +: 6]);
            worst_distance = distance > worst_distance ? distance : worst_distance;
            check(distance <= 8.0, $sformatf("%s: %s wire %0d deskew code %0d is %0.1f ps from the eye's middle",
                                             name, side, w, codes[6*w +: 6], distance));
            for (int s = 0; s < 2; s++) begin
                residual = (side == "A") ? b_to_a.residual_mv(w, s, s ? odd[7*w +: 7] : even[7*w +: 7])
                                         : a_to_b.residual_mv(w, s, s ? odd[7*w +: 7] : even[7*w +: 7]);
                residual = $abs(residual);
                worst_residual = residual > worst_residual ? residual : worst_residual;
                check(residual <= 104.0 / 63.0 + 2.0,
                      $sformatf("%s: %s wire %0d sampler %0d trim leaves %0.2f mV", name, side, w, s, residual));
            end
        end
        $display("result %s: %s largest deskew distance %0.1f ps, largest trim residual %0.2f mV",
                 name, side, worst_distance, worst_residual);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    logic [28*WIRES-1:0] reference_a, reference_b;
    logic                reference_kept = 1'b0;

    // Codes of an undisturbed training, for a disturbed case run alone
    task automatic reference();
        int waited;
        $display("  reference: A and B trained undisturbed for the codes");
        hold_resets();
        fork
            side_a.release_and_start();
            side_b.release_and_start();
        join
        wait_done(watchdog, waited);
        check(side_a.done === 1'b1 && side_b.done === 1'b1, "reference: training did not end");
        side_a.codes(reference_a);
        side_b.codes(reference_b);
        reference_kept = 1'b1;
        check_counting("reference");
    endtask

    task automatic finish_case(input string name, input int waited, input int limit);
        logic [28*WIRES-1:0] codes_a, codes_b;
        check(side_a.done === 1'b1 && side_b.done === 1'b1,
              $sformatf("%s: done A %b B %b after %0d word clocks", name, side_a.done, side_b.done, limit));
        check_side(name, "A");
        check_side(name, "B");
        check_aligned(name, "A", b_to_a.sent_count);
        check_aligned(name, "B", a_to_b.sent_count);
        check_counting(name);
        side_a.codes(codes_a);
        side_b.codes(codes_b);
        if (!reference_kept) begin
            reference_a    = codes_a;
            reference_b    = codes_b;
            reference_kept = 1'b1;
        end else begin
            check(codes_a === reference_a, $sformatf("%s: A's codes differ from an undisturbed run", name));
            check(codes_b === reference_b, $sformatf("%s: B's codes differ from an undisturbed run", name));
        end
        $display("result %s: both done %0d word clocks after the last event", name, waited);
    endtask

    task automatic together();
        int waited;
        cases++;
        $display("case together: A and B released on the same word clock");
        hold_resets();
        fork
            side_a.release_and_start();
            side_b.release_and_start();
        join
        wait_done(watchdog, waited);
        finish_case("together", waited, watchdog);
    endtask

    task automatic apart();
        int waited;
        if (!reference_kept) reference();
        cases++;
        $display("case apart: B released 1,000 word clocks after A");
        hold_resets();
        side_a.release_and_start();
        repeat (1000) @(negedge clock_a);
        side_b.release_and_start();
        wait_done(watchdog, waited);
        finish_case("apart", waited, watchdog);
    endtask

    // Both released together, then A's word clocks counted until it counts
    // words at the point given: a deskew code, or a step of its first offset
    // pass
    task automatic start_until(input string name, input logic [2:0] phase, input int point, input string where);
        int waited;
        hold_resets();
        fork
            side_a.release_and_start();
            side_b.release_and_start();
        join
        waited = 0;
        while (!(side_a.phase === phase && side_a.stage === side_a.COUNT
                 && (phase == side_a.DESKEW ? side_a.code === 6'(point) : side_a.step === 3'(point)))
               && waited < watchdog) begin
            @(negedge clock_a);
            waited++;
        end
        check(waited < watchdog, $sformatf("%s: A never reached %s", name, where));
    endtask

    // B held in reset for 16 word clocks once A counts at the point given,
    // plus delay word clocks, then both trained to the end
    task automatic reset_b(input string name, input string description, input logic [2:0] phase, input int point,
                           input int delay, input string where);
        int waited;
        if (!reference_kept) reference();
        cases++;
        $display("case %s: %s", name, description);
        start_until(name, phase, point, where);
        repeat (delay) @(negedge clock_a);
        side_b.reset = 1'b1;
        repeat (16) @(negedge clock_b);
        side_b.release_and_start();
        wait_done(watchdog, waited);
        check(restarts_a >= 1, $sformatf("%s: A never started again from its first phase", name));
        $display("result %s: A started again %0d times, B %0d", name, restarts_a, restarts_b);
        finish_case(name, waited, watchdog);
    endtask

    task automatic reset_in_deskew();
        reset_b("reset_in_deskew", "B reset for 16 word clocks while A dwells on deskew code 30",
                side_a.DESKEW, 30, 0, "deskew code 30");
    endtask

    task automatic reset_in_offset();
        reset_b("reset_in_offset", "B reset for 16 word clocks while A counts an offset step",
                side_a.OFFSET_FIRST, 3, 4, "step 3 of its first offset pass");
    endtask

    // B released 70,000 word clocks after A, beyond every 16-bit time-out
    task automatic late();
        int waited;
        if (!reference_kept) reference();
        cases++;
        $display("case late: B released 70,000 word clocks after A");
        hold_resets();
        side_a.release_and_start();
        repeat (70000) @(negedge clock_a);
        check(side_a.waited_too_long === 1'b1, "late: A's wait flag not set");
        check(side_a.clock_missing === 1'b0, "late: A flagged a missing clock while B's clock ran");
        side_b.release_and_start();
        wait_done(watchdog, waited);
        finish_case("late", waited, watchdog);
    endtask

    // B's word clock, and so its forwarded clock, never starts
    task automatic no_clock();
        logic [31:0] samplers;
        cases++;
        $display("case no_clock: B's word clock never starts, A trains alone");

        // B's reset is asserted and released with no clock edge, so its
        // release never reaches its logic
        running_b    = 1'b0;
        forwarding_b = 1'b0;
        side_a.reset = 1'b1;
        side_b.reset = 1'b1;
        repeat (8) @(negedge clock_a);
        side_b.reset = 1'b0;
        side_a.release_and_start();
        repeat (5000) @(negedge clock_a);
        side_a.read_register(side_a.SAMPLER_FAIL, samplers);
        check(side_a.clock_missing === 1'b1, "no_clock: A's clock-missing flag not set");
        check(side_a.waited_too_long === 1'b1, "no_clock: A's wait flag not set");
        check(samplers[15:0] === 16'h0, $sformatf("no_clock: A flagged samplers %h", samplers[15:0]));
        check(report_b === 2'b00, $sformatf("no_clock: B reports %b, not off", report_b));
        check_counting("no_clock");
        $display("result no_clock: A clock missing %b, sampler flags %h", side_a.clock_missing, samplers[15:0]);
        running_b    = 1'b1;
        forwarding_b = 1'b1;
    endtask

    // B's forwarded clock stops for 3,000 word clocks inside A's first
    // offset pass, while B's own word clock and sideband run on
    task automatic clock_stops();
        int          waited;
        logic [31:0] samplers;
        if (!reference_kept) reference();
        cases++;
        $display("case clock_stops: B's forwarded clock stops for 3,000 word clocks in A's first offset pass");
        start_until("clock_stops", side_a.OFFSET_FIRST, 4, "step 4 of its first offset pass");
        forwarding_b = 1'b0;
        repeat (3000) @(negedge clock_a);
        side_a.read_register(side_a.SAMPLER_FAIL, samplers);
        check(side_a.clock_missing === 1'b1, "clock_stops: A's clock-missing flag not set");
        check(samplers[15:0] === 16'h0, $sformatf("clock_stops: A flagged samplers %h with no words", samplers[15:0]));
        check(side_a.busy === 1'b1, "clock_stops: A's training ended with no words");
        $display("result clock_stops: while stopped A clock missing %b, sampler flags %h, busy %b",
                 side_a.clock_missing, samplers[15:0], side_a.busy);
        forwarding_b = 1'b1;
        wait_done(watchdog, waited);
        finish_case("clock_stops", waited, watchdog);
    endtask

    // B's mode pin moves to 4 mA while A retrains, in the phase given. A
    // sees only the far mode move and B only its own pin, and both abort
    // with both sets of codes as they were.
    task automatic far_mode_moves(input string name, input logic [2:0] phase, input string where);
        int                    waited;
        logic [64*WIRES-1:0]   sets_a, sets_b, after_a, after_b;
        cases++;
        $display("case %s: B's mode pin moves from 8 to 4 mA while A retrains, %s", name, where);
        hold_resets();
        fork
            side_a.release_and_start();
            side_b.release_and_start();
        join
        wait_done(watchdog, waited);
        check(side_a.done === 1'b1 && side_b.done === 1'b1, $sformatf("%s: first training did not end", name));
        side_a.code_sets(sets_a);
        side_b.code_sets(sets_b);

        fork
            side_a.write_register(side_a.CONTROL, 32'h1);
            side_b.write_register(side_b.CONTROL, 32'h1);
        join
        waited = 0;
        while (!(side_a.phase === phase && side_a.running === 1'b1) && waited < watchdog) begin
            @(negedge clock_a);
            waited++;
        end
        check(waited < watchdog, $sformatf("%s: A never reached phase %0d", name, phase));
        side_b.mode = 1'b0;
        repeat (200) @(negedge clock_a);

        check(side_a.aborted === 1'b1 && side_a.busy === 1'b0, $sformatf("%s: A did not abort", name));
        check(side_b.aborted === 1'b1 && side_b.busy === 1'b0, $sformatf("%s: B did not abort", name));
        side_a.code_sets(after_a);
        side_b.code_sets(after_b);
        check(after_a === sets_a, $sformatf("%s: A's code sets changed", name));
        check(after_b === sets_b, $sformatf("%s: B's code sets changed", name));
        check_counting(name);
        $display("result %s: A aborted %b, B aborted %b", name, side_a.aborted, side_b.aborted);
        side_b.mode = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sideband alone
    // ------------------------------------------------------------------------
    // A third sideband on A's word clock, its far wires driven off the clock
    // edges with the bits of a two-bit change skewed against each other.
    logic       lone_reset = 1'b0, lone_mode = 1'b1, lone_far_mode = 1'b0;
    logic [1:0] lone_request = 2'b01, lone_far_request = 2'b00, lone_far_report = 2'b00;
    logic [1:0] lone_side_request, lone_side_report;
    logic       lone_side_mode, lone_idle, lone_marker;
    logic       lone_off, lone_far_idle, lone_prbs, lone_far_marker, lone_matches, lone_far_driver;
    logic       lone_off_before = 1'b1, lone_driver_before = 1'b0;
    int         lone_pulses = 0, lone_prbs_clocks = 0, lone_report_wrong = 0;

    sideband lone (
        .clock            (clock_a),
        .reset            (lone_reset),
        .mode             (lone_mode),
        .request          (lone_request),
        .side_request     (lone_side_request),
        .side_report      (lone_side_report),
        .side_mode        (lone_side_mode),
        .far_request      (lone_far_request),
        .far_report       (lone_far_report),
        .far_mode         (lone_far_mode),
        .tx_idle          (lone_idle),
        .tx_marker        (lone_marker),
        .far_off          (lone_off),
        .far_idle         (lone_far_idle),
        .far_prbs         (lone_prbs),
        .far_marker       (lone_far_marker),
        .far_matches      (lone_matches),
        .far_driver_mode  (lone_far_driver)
    );

    // A mode change is a move of the accepted far mode while the far side
    // reports both before and after it, as the sequencer takes one
    always @(negedge clock_a) begin
        if (lone_far_driver !== lone_driver_before && lone_off === 1'b0 && lone_off_before === 1'b0) lone_pulses++;
        lone_off_before    = lone_off;
        lone_driver_before = lone_far_driver;
    end

    always @(posedge clock_a)
        if (lone_idle === 1'b0 && lone_marker === 1'b0) lone_prbs_clocks++;

    // The report names what the transmitters send, or off
    always @(negedge clock_a)
        if (!lone_reset && lone_side_report !== 2'b00
            && lone_side_report !== (lone_idle ? 2'b01 : lone_marker ? 2'b10 : 2'b11))
            lone_report_wrong++;

    task automatic lone_clocks(input int count);
        repeat (count) @(negedge clock_a);
    endtask

    task automatic sideband_alone();
        cases++;
        $display("case sideband: one sideband alone, skewed far bits, glitches and far resets at 16 phases");
        lone_reset = 1'b1;
        #1;
        check(lone_side_report === 2'b00 && lone_idle === 1'b1 && lone_side_request === 2'b00 && lone_off === 1'b1,
              "sideband: reset levels");
        lone_clocks(2);
        lone_reset = 1'b0;
        lone_clocks(3);
        check(lone_side_report === 2'b00, "sideband: report left off before the mode was held");
        lone_clocks(3);
        check(lone_side_report === 2'b01 && lone_side_mode === 1'b1 && lone_side_request === 2'b01,
              $sformatf("sideband: report %b, mode %b, request %b after release", lone_side_report, lone_side_mode,
                        lone_side_request));

        // PRBS7, then idle to marker with the two bits up to 3 ns apart
        #1300 lone_far_request = 2'b11;
        lone_clocks(5);
        check(lone_idle === 1'b0 && lone_marker === 1'b0 && lone_side_report === 2'b11, "sideband: PRBS7 not followed");
        for (int k = 0; k < 40; k++) begin
            lone_far_request = 2'b01;
            lone_clocks(6);
            check(lone_idle === 1'b1, $sformatf("sideband: idle not followed, trial %0d", k));
            lone_prbs_clocks = 0;
            #(100 * k);
            lone_far_request[1] = 1'b1;
            #((37 * k) % 3000) lone_far_request[0] = 1'b0;
            lone_clocks(6);
            check(lone_marker === 1'b1 && lone_side_report === 2'b10, $sformatf("sideband: marker not followed, trial %0d", k));
            check(lone_prbs_clocks == 0, $sformatf("sideband: PRBS7 sent between idle and marker, trial %0d", k));
        end

        // A request held for one clock is not taken, and 00 reads as idle
        lone_far_request = 2'b01;
        lone_clocks(6);
        lone_prbs_clocks = 0;
        @(posedge clock_a);
        #1000 lone_far_request = 2'b11;
        @(posedge clock_a);
        #1000 lone_far_request = 2'b01;
        lone_clocks(6);
        check(lone_prbs_clocks == 0, "sideband: a one-clock request was taken");
        lone_far_request = 2'b11;
        lone_clocks(6);
        lone_far_request = 2'b00;
        lone_clocks(6);
        check(lone_idle === 1'b1 && lone_side_report === 2'b01, "sideband: request 00 not taken as idle");

        // Far report, match and mode
        {lone_far_report, lone_far_mode} = {2'b01, 1'b1};
        lone_clocks(5);
        check(lone_far_idle === 1'b1 && lone_matches === 1'b1 && lone_far_driver === 1'b1 && lone_pulses == 0,
              "sideband: far idle not matched, or a mode change at first contact");
        lone_request = 2'b11;
        #1;
        check(lone_matches === 1'b0, "sideband: matched before the request left");
        lone_clocks(1);
        check(lone_matches === 1'b0, "sideband: matched the old report");
        lone_far_report = 2'b11;
        lone_clocks(5);
        check(lone_prbs === 1'b1 && lone_matches === 1'b1, "sideband: far PRBS7 not matched");
        lone_far_mode = 1'b0;
        lone_clocks(6);
        check(lone_pulses == 1 && lone_far_driver === 1'b0, $sformatf("sideband: %0d pulses for one mode change", lone_pulses));
        lone_far_mode = 1'b1;
        lone_clocks(6);
        check(lone_pulses == 2, $sformatf("sideband: %0d pulses for two mode changes", lone_pulses));

        // A far reset drops mode and report, up to 3 ns apart, and its
        // release raises the mode two clocks ahead of the report
        for (int k = 0; k < 16; k++) begin
            #(500 * k) lone_far_mode = 1'b0;
            #((k % 2) ? 3000 : 0) lone_far_report = 2'b00;
            lone_clocks(6);
            check(lone_off === 1'b1 && lone_matches === 1'b0, $sformatf("sideband: far reset %0d not seen", k));
            lone_far_mode = 1'b1;
            lone_clocks(2);
            #(300 * k) lone_far_report = 2'b01;
            lone_clocks(6);
            check(lone_far_idle === 1'b1, $sformatf("sideband: far release %0d not seen", k));
        end
        check(lone_pulses == 2, $sformatf("sideband: far resets gave %0d mode changes", lone_pulses - 2));

        @(negedge clock_a);
        #1000 lone_reset = 1'b1;
        #1;
        check(lone_side_report === 2'b00 && lone_idle === 1'b1, "sideband: report not off at once in reset");
        check(lone_report_wrong == 0, $sformatf("sideband: report and transmitters disagreed on %0d clocks", lone_report_wrong));
        $display("result sideband: %0d mode pulses, report and transmitters disagreed on %0d clocks",
                 lone_pulses, lone_report_wrong);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    // +case=NAME runs one case alone, and +watchdog=N shortens the wait
    // for a training that never ends
    function automatic logic chosen(input string name);
        string only;
        if (!$value$plusargs("case=%s", only)) return 1'b1;
        return only == name;
    endfunction

    initial begin
        if ($value$plusargs("watchdog=%d", watchdog)) $display("watchdog %0d word clocks", watchdog);
        repeat (2) @(negedge clock_a);
        if (chosen("sideband"))        sideband_alone();
        if (chosen("together"))        together();
        if (chosen("apart"))           apart();
        if (chosen("reset_in_deskew")) reset_in_deskew();
        if (chosen("reset_in_offset")) reset_in_offset();
        if (chosen("mode_in_deskew"))  far_mode_moves("mode_in_deskew", side_a.DESKEW, "during deskew");
        if (chosen("mode_in_align"))   far_mode_moves("mode_in_align", side_a.ALIGN, "during word alignment");
        if (chosen("clock_stops"))     clock_stops();
        if (chosen("late"))            late();
        if (chosen("no_clock"))        no_clock();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule

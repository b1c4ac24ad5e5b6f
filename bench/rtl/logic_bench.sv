// ---------------------------------------------------------------------------
// logic_bench.sv    training of eight wires around the PHY model
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module logic_bench;

    localparam int WIRES    = 8;
    localparam int WATCHDOG = 30000;     // word clocks allowed for one training

    // Phases, as the sequencer numbers them
    localparam logic [2:0] OFFSET_FIRST  = 3'd1;
    localparam logic [2:0] DESKEW        = 3'd2;
    localparam logic [2:0] OFFSET_SECOND = 3'd3;
    localparam logic [2:0] ALIGN         = 3'd4;
    localparam logic [2:0] DONE          = 3'd6;

    // Word clocks of one offset pass, seven steps of settle, count and decide
    localparam int OFFSET_CLOCKS = 7 * (10 + 16 + 3);

    // Status bits
    localparam int ABORTED       = 6;
    localparam int CLOCK_MISSING = 7;

    logic                   clock = 1'b0, reset = 1'b1, mode = 1'b1;
    logic [7:0]             address = '0;
    logic [31:0]            write_data = '0;
    logic                   write_enable = 1'b0;
    logic [31:0]            read_data;
    logic                   busy, done;
    logic [32*WIRES-1:0]    tx_word, rx_word, rx_word_seen;
    logic [WIRES-1:0]       tx_idle, tx_marker, rx_valid, fifo_overflow, fifo_underflow;
    logic [1:0]             side_request, side_report, far_request, far_report;
    logic                   side_mode, far_mode;
    logic [7*WIRES-1:0]     trim_even, trim_odd;
    logic [6*WIRES-1:0]     deskew;

    foyer_logic dut (.*, .rx_word(rx_word_seen));
    phy_model   phy (.*);

    always #4000 clock = ~clock;

`include "bench/rtl/register_tasks.svh"

    // ------------------------------------------------------------------------
    // Receive path of wire 0 for the write clock case
    // ------------------------------------------------------------------------
    // clk250 rises 200 ps ahead of every clock edge, as after the divider.
    // The half and its write clock share one delay, and the write clock
    // rises in the middle of the half, so moving the delay moves the write
    // clock's phase against the read clock and nothing else.
    logic        clk250 = 1'b1, write_clock = 1'b0, link_on = 1'b0, link_reset;
    logic [15:0] sent_half, link_half = '0, read_half;
    logic        read_valid, link_overflow, link_underflow;
    logic [31:0] link_word;
    logic        link_valid, link_locked;
    logic [31:0] link_bits, link_errors_even, link_errors_odd;
    int          link_delay = 1000;

    initial begin
        #1800;
        forever #2000 clk250 = ~clk250;
    end

    assign link_reset = reset || !link_on;

    ser_32to16 link_serialiser (.clk250(clk250), .clk125(clock), .reset(link_reset), .word(tx_word[31:0]),
                                .half(sent_half));

    always @(sent_half) link_half   <= #(link_delay) sent_half;
    always @(clk250)    write_clock <= #(link_delay + 2000) clk250;

    rx_fifo link_fifo (.write_clock(write_clock), .write_enable(1'b1), .write_data(link_half),
                       .read_clock(clk250), .reset(link_reset), .read_data(read_half), .read_valid(read_valid),
                       .overflow(link_overflow), .underflow(link_underflow));

    des_16to32 link_deserialiser (.clk250(clk250), .clk125(clock), .reset(link_reset), .half(read_half),
                                  .half_valid(read_valid), .word(link_word), .word_valid(link_valid));

    prbs7_chk link_check (.clock(clock), .reset(link_reset), .clear(1'b0), .valid(link_valid), .word(link_word),
                          .locked(link_locked), .bits(link_bits), .errors_even(link_errors_even),
                          .errors_odd(link_errors_odd));

    // FIFO flags reach the registers as the PHY's would
    always @(posedge clock) if (link_on) begin
        phy.fifo_overflow[0]  = link_overflow;
        phy.fifo_underflow[0] = link_underflow;
    end

    // ------------------------------------------------------------------------
    // Late lock
    // ------------------------------------------------------------------------
    // The bench inverts the first late_words of a deskew code's dwell on a
    // wire. Every bit of an inverted PRBS7 word breaks the recurrence, so the
    // checker locks exactly two words after the last inverted one and checks
    // fewer bits at that code. A received word reaches the checker and the
    // sequencer's count three word clocks after it is taken, through the bit
    // slip's window, its register and the word delay's register. The stage
    // codes, settle length and word count width copy the sequencer's own.
    localparam logic [2:0] SETTLE_STAGE  = 3'd0;
    localparam logic [2:0] COUNT_STAGE   = 3'd1;
    localparam logic [2:0] JUDGE_STAGE   = 3'd2;
    localparam int         SETTLE_CLOCKS = 10;
    localparam int         WORD_BITS     = 6;

    logic [32*WIRES-1:0] late_mask = '0;
    logic [16*WIRES-1:0] checked_bits;
    int                  late_words   [0:WIRES-1][0:63];
    int                  judged_bits  [0:WIRES-1][0:63];

    assign rx_word_seen = rx_word ^ late_mask;

    for (genvar w = 0; w < WIRES; w++) begin : probe
        assign checked_bits[16*w +: 16] = dut.data_wire[w].check.bits;
    end

    initial
        for (int w = 0; w < WIRES; w++)
            for (int c = 0; c < 64; c++) late_words[w][c] = 0;

    // Index in the dwell of the word taken on the next rising edge, or -1
    function automatic int dwell_index(input int w);
        if (dut.phase !== DESKEW || dut.waiting !== 1'b0) return -1;
        if (dut.sequencer.stage === COUNT_STAGE)
            return int'(dut.sequencer.words[WORD_BITS*w +: WORD_BITS]) + 3;
        if (dut.sequencer.stage === SETTLE_STAGE && int'(dut.sequencer.waited) >= SETTLE_CLOCKS - 3)
            return int'(dut.sequencer.waited) - (SETTLE_CLOCKS - 3);
        return -1;
    endfunction

    // Set for the word taken on the next rising edge, and the checker's
    // bits kept as the sequencer judges them
    always @(negedge clock)
        for (int w = 0; w < WIRES; w++) begin
            late_mask[32*w +: 32] = {32{dwell_index(w) >= 0 && dwell_index(w) < late_words[w][dut.sequencer.code]}};
            if (dut.phase === DESKEW && dut.waiting === 1'b0 && dut.sequencer.stage === JUDGE_STAGE)
                judged_bits[w][dut.sequencer.code] = checked_bits[16*w +: 16];
        end

    int failures = 0, checks = 0, cases = 0;
    int word_clock_limit = WATCHDOG;
    int normal_clocks = -1, normal_trained = -1;

    // ------------------------------------------------------------------------
    // Checks and the training
    // ------------------------------------------------------------------------
    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("  miss: %s", what);
        end
    endtask

    task automatic restart();
        reset = 1'b1;
        repeat (4) @(negedge clock);
        reset = 1'b0;
        repeat (4) @(negedge clock);
    endtask

    // Start, then wait for done within the watchdog
    task automatic run_training(output int clocks);
        int waited;
        write_register(CONTROL, 32'h1);
        waited = 0;
        while (!busy && waited < 8) begin
            @(negedge clock);
            waited++;
        end
        check(busy === 1'b1, "training did not start");
        waited = 0;
        while (!(done === 1'b1) && waited < word_clock_limit) begin
            @(negedge clock);
            waited++;
        end
        check(done === 1'b1, $sformatf("training did not end within %0d word clocks", word_clock_limit));
        read_register(TRAIN_CLOCKS, clocks);
    endtask

    // Wait for a phase of training, at most WATCHDOG word clocks
    task automatic wait_phase(input logic [2:0] phase, input string name);
        int waited = 0;
        while (dut.phase !== phase && waited < WATCHDOG) begin
            @(negedge clock);
            waited++;
        end
        check(dut.phase === phase, $sformatf("%s: phase %0d not reached", name, phase));
    endtask

    // One LSB of the DAC plus three standard deviations of the 256-sample
    // count, which is 8 counts on a slope of 256 counts per sensitivity
    function automatic real trim_tolerance_mv();
        return phy.lsb_mv() + 3.0 * phy.sensitivity_mv / 32.0;
    endfunction

    function automatic logic [6:0] trim_of(input int w, input int s);
        return s == 1 ? trim_odd[7*w +: 7] : trim_even[7*w +: 7];
    endfunction

    function automatic int count_ones(input logic [31:0] value);
        int total = 0;
        for (int i = 0; i < 32; i++) total += value[i];
        return total;
    endfunction

    // ------------------------------------------------------------------------
    // Model lines
    // ------------------------------------------------------------------------
    task automatic describe(input string name);
        cases++;
        $display("case %s: %s, step %0.1f ps, trim full scale %0.1f mV (LSB %0.3f mV), sensitivity %0.1f mV,",
                 name, mode ? "8 mA" : "4 mA", phy.step_ps, phy.full_scale_mv, phy.lsb_mv(), phy.sensitivity_mv);
        $display("  noise %0.1f mV rms, clock crosstalk %0.1f mV peak, amplitude %0.1f mV, errors %0.4f a bit outside the eye",
                 phy.noise_mv, phy.crosstalk_mv, phy.amplitude_mv[mode], phy.error_rate());
        for (int w = 0; w < WIRES; w++)
            $display("  wire %0d: skew %0.1f ps, odd lag %0.1f ps, eye %0.1f ps, offsets %0.1f / %0.1f mV, idle %0.1f mV",
                     w, phy.skew_ps[8*mode + w], phy.duty_ps[w], phy.eye_ps[w], phy.offset_mv[2*w],
                     phy.offset_mv[2*w + 1], phy.idle_mv[8*mode + w]);
    endtask

    // ------------------------------------------------------------------------
    // Aligned words against the words sent
    // ------------------------------------------------------------------------
    // The aligned word of every wire chosen must equal the word its far
    // generator sent a fixed number of word clocks earlier, one number for
    // all of them. The words of the next 48 word clocks are compared.
    localparam int COMPARED = 48;
    localparam int LATEST   = 40;

    task automatic compare_aligned(input string name, input logic [7:0] chosen, output int lag);
        logic [31:0] seen  [0:WIRES-1][0:COMPARED-1];
        int          index [0:COMPARED-1];
        int          matched, wrong, first;
        for (int k = 0; k < COMPARED; k++) begin
            @(negedge clock);
            index[k] = phy.sent_count - 1;
            for (int w = 0; w < WIRES; w++) seen[w][k] = dut.aligned_word[32*w +: 32];
        end
        lag   = -1;
        first = -1;
        for (int w = 0; w < WIRES; w++)
            if (chosen[w] && first < 0) first = w;
        if (first < 0) return;
        for (int late = 0; late <= LATEST && lag < 0; late++) begin
            matched = 0;
            for (int k = 0; k < COMPARED; k++) matched += seen[first][k] === phy.sent_word(first, index[k] - late);
            if (matched == COMPARED) lag = late;
        end
        check(lag >= 0, $sformatf("%s: wire %0d aligned words match no words sent within %0d word clocks",
                                  name, first, LATEST));
        if (lag < 0) return;
        for (int w = 0; w < WIRES; w++)
            if (chosen[w]) begin
                wrong = 0;
                for (int k = 0; k < COMPARED; k++) wrong += seen[w][k] !== phy.sent_word(w, index[k] - lag);
                check(wrong == 0, $sformatf("%s: wire %0d has %0d of %0d aligned words unlike the words sent %0d word clocks earlier",
                                            name, w, wrong, COMPARED, lag));
            end
    endtask

    // ------------------------------------------------------------------------
    // Result checks
    // ------------------------------------------------------------------------
    // Status against the expected flags, then every code that should have
    // trained against the model: trims within trim_tolerance_mv() of the idle
    // offset at the wire's final code, deskew within one step of the middle
    // of both samplers' eyes, and the aligned words of every trained wire
    // against the words sent. A wire flagged otherwise may also lack a marker.
    logic [7:0] align_expected = '0;
    logic       clock_expected = 1'b0;

    task automatic expect_result(input string name, input logic [15:0] sampler_flags,
                                 input logic [7:0] wire_flags, input logic [2:0] timeouts,
                                 output int trained_wires);
        logic [31:0] status, samplers, wires, aligns, trained;
        logic [7:0]  flagged;
        real         residual, worst_residual, distance, worst_distance;
        int          lag;
        read_register(STATUS, status);
        read_register(SAMPLER_FAIL, samplers);
        read_register(WIRE_FAIL, wires);
        read_register(ALIGN_FAIL, aligns);
        read_register(TRAINED, trained);
        check(status[1] === 1'b1 && status[0] === 1'b0, $sformatf("%s: status %h, not done", name, status));
        check(status[4:2] === timeouts, $sformatf("%s: time-outs %b, expected %b", name, status[4:2], timeouts));
        check(status[5] === (aligns[7:0] != 8'h00), $sformatf("%s: alignment time-out %b with marker flags %h",
                                                          name, status[5], aligns[7:0]));
        check(status[ABORTED] === 1'b0 && status[CLOCK_MISSING] === clock_expected,
              $sformatf("%s: status %h, aborted or clock flag unlike %b", name, status, clock_expected));
        check(samplers[15:0] === sampler_flags, $sformatf("%s: sampler flags %h, expected %h", name, samplers[15:0], sampler_flags));
        check(wires[7:0] === wire_flags, $sformatf("%s: wire flags %h, expected %h", name, wires[7:0], wire_flags));
        for (int w = 0; w < WIRES; w++) begin
            flagged[w] = wire_flags[w] || sampler_flags[2*w] || sampler_flags[2*w + 1];
            if (!flagged[w])
                check(aligns[w] === align_expected[w], $sformatf("%s: marker flag of wire %0d is %b", name, w, aligns[w]));
            check(trained[w] === !(flagged[w] || aligns[w]),
                  $sformatf("%s: trained flag of wire %0d is %b", name, w, trained[w]));
        end
        trained_wires  = count_ones(trained);
        worst_residual = 0.0;
        worst_distance = 0.0;
        for (int w = 0; w < WIRES; w++) begin
            int code;
            code = deskew[6*w +: 6];
            if (!wire_flags[w]) begin
                distance       = phy.centre_distance_ps(w, code);
                worst_distance = distance > worst_distance ? distance : worst_distance;
                check(distance <= phy.step_ps,
                      $sformatf("%s: wire %0d deskew code %0d is %0.1f ps from the eye's middle", name, w, code, distance));
            end
            for (int s = 0; s < 2; s++)
                if (!sampler_flags[2*w + s]) begin
                    residual       = $abs(phy.idle_offset_mv(w, s, code) - phy.trim_mv(trim_of(w, s))) / phy.lsb_mv();
                    worst_residual = residual > worst_residual ? residual : worst_residual;
                    check(residual * phy.lsb_mv() <= trim_tolerance_mv(),
                          $sformatf("%s: wire %0d sampler %0d trim %h leaves %0.2f LSB", name, w, s, trim_of(w, s), residual));
                end
        end
        $display("result %s: trained wires %0d, largest residual %0.2f LSB of %0.2f allowed, largest deskew distance %0.1f ps",
                 name, trained_wires, worst_residual, trim_tolerance_mv() / phy.lsb_mv(), worst_distance);
        compare_aligned(name, trained[7:0], lag);
        if (trained_wires > 0)
            $display("result %s: aligned words of %0d wires equal the words sent %0d word clocks earlier",
                     name, trained_wires, lag);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    task automatic normal();
        int clocks, trained;
        phy.defaults(101);
        describe("normal");
        restart();
        run_training(clocks);
        expect_result("normal", 16'h0000, 8'h00, 3'b000, trained);
        check(clocks > 0 && clocks <= 20000, $sformatf("normal: %0d word clocks", clocks));
        $display("result normal: %0d word clocks", clocks);
        normal_clocks  = clocks;
        normal_trained = trained;
    endtask

    // Wire 3's even sampler and wire 6's odd one lie beyond the DAC
    task automatic offset_range();
        int clocks, trained;
        phy.defaults(102);
        phy.offset_mv[6]  = 150.0;
        phy.offset_mv[13] = -120.0;
        phy.refresh();
        describe("offset_range");
        restart();
        run_training(clocks);
        expect_result("offset_range", 16'h2040, 8'h00, 3'b000, trained);
        check(trim_even[7*3 +: 7] === 7'h7f, $sformatf("offset_range: wire 3 even trim %h, not the end code 7f", trim_even[7*3 +: 7]));
        check(trim_odd[7*6 +: 7] === 7'h3f, $sformatf("offset_range: wire 6 odd trim %h, not the end code 3f", trim_odd[7*6 +: 7]));
        check(trained == 6, $sformatf("offset_range: %0d wires trained", trained));
    endtask

    // Half a UI at the slow step trains with the default four-code minimum
    task automatic slow_half_ui();
        int clocks, trained;
        phy.defaults(103);
        phy.slow_corner();
        for (int w = 0; w < WIRES; w++) phy.eye_ps[w] = 125.0;
        phy.refresh();
        describe("slow_half_ui");
        restart();
        run_training(clocks);
        expect_result("slow_half_ui", 16'h0000, 8'h00, 3'b000, trained);
        check(trained == 8, $sformatf("slow_half_ui: %0d wires trained", trained));
    endtask

    // Wire 2 has no eye, wire 5 one of 40 ps (under four codes)
    task automatic closed_eye();
        int clocks, trained;
        phy.defaults(104);
        phy.slow_corner();
        for (int w = 0; w < WIRES; w++) phy.eye_ps[w] = 125.0;
        phy.eye_ps[2] = 0.0;
        phy.eye_ps[5] = 40.0;
        phy.refresh();
        describe("closed_eye");
        restart();
        run_training(clocks);
        expect_result("closed_eye", 16'h0000, 8'h24, 3'b000, trained);
        check(deskew[6*2 +: 6] === 6'd32 && deskew[6*5 +: 6] === 6'd32,
              $sformatf("closed_eye: flagged wires left at %0d and %0d, not at 32", deskew[6*2 +: 6], deskew[6*5 +: 6]));
    endtask

    // A ten-code minimum flags every half-UI eye at the slow step
    task automatic min_run();
        int clocks, trained;
        logic [31:0] value;
        phy.defaults(105);
        phy.slow_corner();
        for (int w = 0; w < WIRES; w++) phy.eye_ps[w] = 125.0;
        phy.refresh();
        describe("min_run");
        restart();
        write_register(MIN_RUN, 32'd10);
        read_register(MIN_RUN, value);
        check(value === 32'd10, $sformatf("min_run: register reads %0d", value));
        run_training(clocks);
        expect_result("min_run", 16'h0000, 8'hff, 3'b000, trained);
    endtask

    // The first pass runs at code 5 and the second at the trained codes, where
    // the clock crosstalk differs
    task automatic second_pass();
        int          clocks, trained, changed;
        logic [6:0]  first [0:15];
        real         moved, worst_moved;
        phy.defaults(106);
        describe("second_pass");
        restart();
        for (int w = 0; w < WIRES; w++) write_register(CODES + 8 + w, 32'd5 << 16);
        write_register(CONTROL, 32'h1);
        wait_phase(OFFSET_FIRST, "second_pass");
        @(negedge clock);
        for (int w = 0; w < WIRES; w++)
            check(deskew[6*w +: 6] === 6'd5, $sformatf("second_pass: wire %0d at code %0d in the first pass", w, deskew[6*w +: 6]));
        wait_phase(DESKEW, "second_pass");
        repeat (4) @(negedge clock);
        for (int w = 0; w < WIRES; w++) begin
            first[2*w]     = trim_even[7*w +: 7];
            first[2*w + 1] = trim_odd[7*w +: 7];
        end
        for (int s = 0; s < 16; s++)
            check($abs(phy.idle_offset_mv(s / 2, s % 2, 5) - phy.trim_mv(first[s])) <= trim_tolerance_mv(),
                  $sformatf("second_pass: first-pass trim %h of sampler %0d", first[s], s));
        wait_phase(DONE, "second_pass");
        expect_result("second_pass", 16'h0000, 8'h00, 3'b000, trained);
        changed     = 0;
        worst_moved = 0.0;
        for (int s = 0; s < 16; s++) begin
            changed += (trim_of(s / 2, s % 2) !== first[s]);
            moved = $abs(phy.crosstalk_at(s / 2, s % 2, deskew[6*(s / 2) +: 6]) - phy.crosstalk_at(s / 2, s % 2, 5));
            worst_moved = moved > worst_moved ? moved : worst_moved;
        end
        check(changed > 0, "second_pass: no trim changed in the second pass");
        $display("result second_pass: %0d of 16 trims changed, crosstalk moved by up to %0.1f mV", changed, worst_moved);
    endtask

    // Deskew limited to 1000 word clocks, fewer than its 64 codes need
    task automatic deskew_timeout();
        int clocks, trained;
        phy.defaults(107);
        describe("deskew_timeout");
        restart();
        write_register(TIMEOUT_DESKEW, 32'd1000);
        run_training(clocks);
        expect_result("deskew_timeout", 16'h0000, 8'hff, 3'b010, trained);
        for (int w = 0; w < WIRES; w++)
            check(deskew[6*w +: 6] === 6'd32, $sformatf("deskew_timeout: wire %0d left at code %0d", w, deskew[6*w +: 6]));
        check(clocks >= 1000 + 2 * OFFSET_CLOCKS && clocks < 1000 + 2 * OFFSET_CLOCKS + 600,
              $sformatf("deskew_timeout: %0d word clocks", clocks));
        $display("result deskew_timeout: %0d word clocks", clocks);
    endtask

    // No received word arrives, as with a stopped forwarded clock. The clock
    // is flagged, and no phase times out even with a first-pass limit of 100
    // word clocks held over 600, so no sampler or wire is flagged. The limit
    // is set back before the words return, and training then runs to its end.
    task automatic dead_receiver();
        int          clocks, trained;
        logic [31:0] status, samplers, wires;
        phy.defaults(108);
        phy.receiving = 1'b0;
        describe("dead_receiver");
        restart();
        write_register(TIMEOUT_FIRST, 32'd100);
        write_register(CONTROL, 32'h1);
        repeat (600) @(negedge clock);
        write_register(TIMEOUT_FIRST, 32'd400);
        read_register(STATUS, status);
        read_register(SAMPLER_FAIL, samplers);
        read_register(WIRE_FAIL, wires);
        check(status[CLOCK_MISSING] === 1'b1, $sformatf("dead_receiver: status %h, clock not flagged", status));
        check(status[1:0] === 2'b01 && status[5:2] === 4'b0000,
              $sformatf("dead_receiver: status %h, not busy or a phase timed out", status));
        check(samplers[15:0] === 16'h0000 && wires[7:0] === 8'h00,
              $sformatf("dead_receiver: sampler flags %h and wire flags %h without words", samplers[15:0], wires[7:0]));
        for (int w = 0; w < WIRES; w++)
            check(trim_even[7*w +: 7] === 7'h00 && trim_odd[7*w +: 7] === 7'h00,
                  $sformatf("dead_receiver: wire %0d trims %h %h", w, trim_even[7*w +: 7], trim_odd[7*w +: 7]));
        $display("result dead_receiver: status %h after 600 word clocks without words", status);

        phy.receiving = 1'b1;
        clocks        = 0;
        while (done !== 1'b1 && clocks < WATCHDOG) begin
            @(negedge clock);
            clocks++;
        end
        read_register(TRAIN_CLOCKS, clocks);
        clock_expected = 1'b1;
        expect_result("dead_receiver", 16'h0000, 8'h00, 3'b000, trained);
        clock_expected = 1'b0;
        check(trained == 8, $sformatf("dead_receiver: %0d wires trained after the words returned", trained));
        $display("result dead_receiver: %0d word clocks in all", clocks);
    endtask

    // ------------------------------------------------------------------------
    // Driver modes
    // ------------------------------------------------------------------------
    logic [31:0] code_registers [0:2*WIRES-1];

    // Every code register of both modes into code_registers, 4 mA first
    task automatic read_codes();
        logic [31:0] value;
        for (int r = 0; r < 2 * WIRES; r++) begin
            read_register(CODES + r, value);
            code_registers[r] = value;
        end
    endtask

    task automatic set_rotations(input int first);
        for (int w = 0; w < WIRES; w++) phy.rotation[w] = (first + 9 * w) % 32;
    endtask

    // Each mode trains its own set, bit slips and word delays included, and
    // a mode change reloads it. The model's rotations differ between the two
    // trainings so that the slips differ too.
    task automatic mode_change();
        int                  clocks, trained, lag;
        logic [7*WIRES-1:0]  even_fast, odd_fast, even_slow, odd_slow;
        logic [6*WIRES-1:0]  deskew_fast, deskew_slow;
        logic [31:0]         trained_codes [0:2*WIRES-1];
        phy.defaults(109);
        mode = 1'b1;
        set_rotations(3);
        describe("mode_change");
        restart();
        run_training(clocks);
        expect_result("mode_change 8 mA", 16'h0000, 8'h00, 3'b000, trained);
        {even_fast, odd_fast, deskew_fast} = {trim_even, trim_odd, deskew};

        mode = 1'b0;
        set_rotations(20);
        repeat (4) @(negedge clock);
        check(trim_even === '0 && trim_odd === '0 && deskew === {WIRES{6'd32}},
              "mode_change: the untrained 4 mA set is not at its reset codes");
        run_training(clocks);
        expect_result("mode_change 4 mA", 16'h0000, 8'h00, 3'b000, trained);
        {even_slow, odd_slow, deskew_slow} = {trim_even, trim_odd, deskew};
        check(deskew_slow !== deskew_fast && {even_slow, odd_slow} !== {even_fast, odd_fast},
              "mode_change: both modes trained to the same codes");
        read_codes();
        for (int r = 0; r < 2 * WIRES; r++) trained_codes[r] = code_registers[r];
        for (int w = 0; w < WIRES; w++) begin
            check(trained_codes[w][28:24] === 5'(20 + 9 * w) && trained_codes[8 + w][28:24] === 5'(3 + 9 * w),
                  $sformatf("mode_change: wire %0d bit slips %0d (4 mA) and %0d (8 mA)", w,
                            trained_codes[w][28:24], trained_codes[8 + w][28:24]));
            check(trained_codes[w][21:0] === {deskew_slow[6*w +: 6], 1'b0, odd_slow[7*w +: 7], 1'b0, even_slow[7*w +: 7]},
                  $sformatf("mode_change: 4 mA register of wire %0d reads %h", w, trained_codes[w]));
            check(trained_codes[8 + w][21:0] === {deskew_fast[6*w +: 6], 1'b0, odd_fast[7*w +: 7], 1'b0, even_fast[7*w +: 7]},
                  $sformatf("mode_change: 8 mA register of wire %0d reads %h", w, trained_codes[8 + w]));
        end

        mode = 1'b1;
        set_rotations(3);
        repeat (4) @(negedge clock);
        check({trim_even, trim_odd, deskew} === {even_fast, odd_fast, deskew_fast}, "mode_change: 8 mA codes not reloaded");
        repeat (16) @(negedge clock);
        compare_aligned("mode_change back to 8 mA", 8'hff, lag);
        mode = 1'b0;
        set_rotations(20);
        repeat (4) @(negedge clock);
        check({trim_even, trim_odd, deskew} === {even_slow, odd_slow, deskew_slow}, "mode_change: 4 mA codes not reloaded");
        repeat (16) @(negedge clock);
        compare_aligned("mode_change back to 4 mA", 8'hff, lag);
        read_codes();
        for (int r = 0; r < 2 * WIRES; r++)
            check(code_registers[r] === trained_codes[r],
                  $sformatf("mode_change: code register %0d moved to %h", r, code_registers[r]));
        $display("result mode_change: both modes kept their codes, bit slips and word delays over two mode changes");
        mode = 1'b1;
    endtask

    // A training that aborts leaves both sets as they were. Both are filled
    // with distinct codes first, and every code register is compared after
    // the abort. The mover task changes the local pin or the far mode.
    task automatic abort_case(input string name, input logic [2:0] phase, input int sweep_code,
                              input logic far_side);
        logic [31:0] codes_before [0:2*WIRES-1];
        logic [31:0] codes_after  [0:2*WIRES-1];
        logic [31:0] status, trained;
        int          waited;
        string       moment;
        phy.defaults(113);
        mode = 1'b1;
        cases++;
        if (phase == ALIGN) moment = "during word alignment";
        else                moment = $sformatf("at deskew code %0d", sweep_code);
        $display("case %s: %0s moved %0s, both code sets compared before and after", name,
                 far_side ? "far driver mode alone" : "local mode pin", moment);
        restart();
        for (int r = 0; r < 2 * WIRES; r++)
            write_register(CODES + r, {3'(r % 8), 5'(r + 7), 2'd0, 6'(r + 30), 1'b0, 7'(r + 40), 1'b0, 7'(r + 60)});
        read_codes();
        for (int r = 0; r < 2 * WIRES; r++) codes_before[r] = code_registers[r];
        write_register(CONTROL, 32'h1);
        waited = 0;
        while (!(dut.phase === phase && dut.waiting === 1'b0 && (phase != DESKEW || dut.sequencer.code >= sweep_code))
               && waited < WATCHDOG) begin
            @(negedge clock);
            waited++;
        end
        check(waited < WATCHDOG, $sformatf("%s: phase %0d not reached", name, phase));
        if (far_side) begin
            phy.far_mode_apart   = 1'b1;
            phy.far_mode_setting = 1'b0;
        end else begin
            mode = 1'b0;
        end
        repeat (12) @(negedge clock);
        read_register(STATUS, status);
        read_register(TRAINED, trained);
        check(status[ABORTED] === 1'b1 && status[1:0] === 2'b00,
              $sformatf("%s: status %h, training not aborted", name, status));
        check(trained[7:0] === 8'h00, $sformatf("%s: trained %h after the abort", name, trained[7:0]));
        read_codes();
        for (int r = 0; r < 2 * WIRES; r++) codes_after[r] = code_registers[r];
        for (int r = 0; r < 2 * WIRES; r++)
            check(codes_after[r] === codes_before[r], $sformatf("%s: %0s code register of wire %0d moved from %h to %h", name,
                                                    r < WIRES ? "4 mA" : "8 mA", r % WIRES, codes_before[r], codes_after[r]));
        check(deskew[5:0] === (mode ? codes_before[8][21:16] : codes_before[0][21:16]),
              $sformatf("%s: wire 0 deskew %0d at the PHY after the abort", name, deskew[5:0]));
        $display("result %s: status %h, %0d code registers compared", name, status, 2 * WIRES);
        phy.far_mode_apart = 1'b0;
        mode               = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Word alignment
    // ------------------------------------------------------------------------
    // Rotations of 0, 1, 16 and 31 bits, each on two wires, with wire 7 two
    // words late, or wires 0 to 6 two words late
    task automatic alignment(input string name, input logic [7:0] late_wires);
        int          clocks, trained;
        logic [31:0] value;
        int          rotations [0:3] = '{0, 1, 16, 31};
        phy.defaults(114);
        for (int w = 0; w < WIRES; w++) begin
            phy.rotation[w]   = rotations[w % 4];
            phy.word_delay[w] = late_wires[w] ? 2 : 0;
        end
        describe(name);
        $display("  rotations 0, 1, 16, 31, 0, 1, 16, 31 bits, words late %0d %0d %0d %0d %0d %0d %0d %0d",
                 phy.word_delay[0], phy.word_delay[1], phy.word_delay[2], phy.word_delay[3],
                 phy.word_delay[4], phy.word_delay[5], phy.word_delay[6], phy.word_delay[7]);
        restart();
        run_training(clocks);
        expect_result(name, 16'h0000, 8'h00, 3'b000, trained);
        $display("result %s: %0d word clocks", name, clocks);
        for (int w = 0; w < WIRES; w++) begin
            read_register(CODES + 8 + w, value);
            check(value[28:24] === 5'(rotations[w % 4]), $sformatf("%s: wire %0d bit slip %0d", name, w, value[28:24]));
            check(value[31:29] === (late_wires[w] ? 3'd0 : 3'd2),
                  $sformatf("%s: wire %0d word delay %0d", name, w, value[31:29]));
        end
    endtask

    // Every marker word of wire 3 has one bit flipped
    task automatic corrupt_marker();
        int          clocks, trained;
        logic [31:0] value;
        phy.defaults(115);
        phy.marker_flip[3] = 32'h0000_0100;
        describe("corrupt_marker");
        $display("  bit 8 of every marker word of wire 3 flipped");
        restart();
        run_training(clocks);
        align_expected = 8'h08;
        expect_result("corrupt_marker", 16'h0000, 8'h00, 3'b000, trained);
        align_expected = 8'h00;
        read_register(CODES + 8 + 3, value);
        check(value[31:24] === 8'h00, $sformatf("corrupt_marker: wire 3 slip and delay %h, not kept", value[31:24]));
        check(trained == 7, $sformatf("corrupt_marker: %0d wires trained", trained));
    endtask

    // ------------------------------------------------------------------------
    // Far side
    // ------------------------------------------------------------------------
    // The far side is held in reset for 1,200 word clocks after the start, so
    // the wait for its idle report times out and goes on. It then ignores the
    // PRBS7 request for 16 word clocks at deskew code 30, which starts the
    // sweep again, and goes to reset for 16 word clocks in the second offset
    // pass, which starts the training again. Every wire must still train.
    task automatic wait_for(input logic [2:0] phase, input int sweep_code, input string name);
        int waited = 0;
        while (!(dut.phase === phase && dut.waiting === 1'b0 && (phase != DESKEW || dut.sequencer.code >= sweep_code))
               && waited < WATCHDOG) begin
            @(negedge clock);
            waited++;
        end
        check(waited < WATCHDOG, $sformatf("%s: phase %0d not reached", name, phase));
    endtask

    task automatic far_restart();
        int          clocks, trained, swept, restarted;
        logic [31:0] status;
        phy.defaults(117);
        describe("far_restart");
        $display("  far side in reset for 1200 word clocks, deaf at deskew code 30, reset in the second offset pass");
        restart();
        phy.far_reset = 1'b1;
        write_register(CONTROL, 32'h1);
        repeat (1200) @(negedge clock);
        read_register(STATUS, status);
        check(status[1:0] === 2'b01 && status[10:8] === OFFSET_FIRST && status[11] === 1'b1 && status[12] === 1'b1,
              $sformatf("far_restart: status %h while the far side is in reset", status));
        phy.far_reset = 1'b0;

        wait_for(DESKEW, 30, "far_restart");
        phy.far_deaf = 1'b1;
        repeat (16) @(negedge clock);
        phy.far_deaf = 1'b0;
        swept = 0;
        while (dut.phase === DESKEW && swept < WATCHDOG && !(dut.waiting === 1'b0 && dut.sequencer.code === 6'd0)) begin
            @(negedge clock);
            swept++;
        end
        check(dut.phase === DESKEW && dut.sequencer.code === 6'd0,
              $sformatf("far_restart: the sweep did not start again, phase %0d code %0d", dut.phase, dut.sequencer.code));

        wait_for(OFFSET_SECOND, 0, "far_restart");
        phy.far_reset = 1'b1;
        repeat (16) @(negedge clock);
        phy.far_reset = 1'b0;
        restarted = dut.phase === OFFSET_FIRST;
        check(restarted == 1, $sformatf("far_restart: phase %0d after the far reset, training not started again", dut.phase));

        clocks = 0;
        while (done !== 1'b1 && clocks < WATCHDOG) begin
            @(negedge clock);
            clocks++;
        end
        read_register(TRAIN_CLOCKS, clocks);
        expect_result("far_restart", 16'h0000, 8'h00, 3'b000, trained);
        read_register(STATUS, status);
        check(status[14:12] === 3'b001, $sformatf("far_restart: wait flags %b, expected only the idle wait", status[14:12]));
        check(trained == 8, $sformatf("far_restart: %0d wires trained", trained));
        $display("result far_restart: %0d word clocks, wait flags %b", clocks, status[14:12]);
    endtask

    // ------------------------------------------------------------------------
    // Transmitters
    // ------------------------------------------------------------------------
    // The near transmitters follow only the far request: idle after reset,
    // PRBS7, then the marker cycle, and idle again for a request of 00
    task automatic transmit();
        logic [31:0] value;
        logic [2:0]  number;
        int          stepped;
        phy.defaults(116);
        cases++;
        $display("case transmit: far requests idle, PRBS7, marker and 00 in turn, near transmitters followed");
        restart();
        check(tx_idle === 8'hff && tx_marker === 8'h00, $sformatf("transmit: idle %h marker %h after reset", tx_idle, tx_marker));
        repeat (8) @(negedge clock);
        read_register(SIDEBAND, value);
        check(value[3:0] === 4'b0101, $sformatf("transmit: request and report %b after reset", value[3:0]));

        phy.far_asking = 2'b11;
        repeat (8) @(negedge clock);
        read_register(SIDEBAND, value);
        check(tx_idle === 8'h00 && tx_marker === 8'h00 && value[3:2] === 2'b11,
              $sformatf("transmit: idle %h marker %h report %b for PRBS7", tx_idle, tx_marker, value[3:2]));

        phy.far_asking = 2'b10;
        repeat (8) @(negedge clock);
        read_register(SIDEBAND, value);
        check(tx_idle === 8'h00 && tx_marker === 8'hff && value[3:2] === 2'b10,
              $sformatf("transmit: idle %h marker %h report %b for markers", tx_idle, tx_marker, value[3:2]));
        stepped = 0;
        number  = tx_word[15:13];
        for (int k = 0; k < 16; k++) begin
            @(negedge clock);
            stepped += tx_word[15:13] == 3'(number + 1) && tx_word[11:0] == 12'hfff && tx_word[63:32] == tx_word[31:0];
            number = tx_word[15:13];
        end
        check(stepped == 16, $sformatf("transmit: %0d of 16 marker words in sequence", stepped));

        phy.far_asking = 2'b00;
        repeat (8) @(negedge clock);
        check(tx_idle === 8'hff && tx_marker === 8'h00, $sformatf("transmit: idle %h marker %h for a request of 00", tx_idle, tx_marker));
        $display("result transmit: %0d marker words in sequence", stepped);
    endtask

    // Defaults, settings, FIFO flags and code writes
    task automatic registers();
        logic [31:0] value;
        int          clocks;
        phy.defaults(110);
        describe("registers");
        restart();
        read_register(MIN_RUN, value);        check(value === 32'd4,    $sformatf("registers: minimum run %0d", value));
        read_register(TIMEOUT_FIRST, value);  check(value === 32'd400,  $sformatf("registers: first time-out %0d", value));
        read_register(TIMEOUT_DESKEW, value); check(value === 32'd3200, $sformatf("registers: deskew time-out %0d", value));
        read_register(TIMEOUT_SECOND, value); check(value === 32'd400,  $sformatf("registers: second time-out %0d", value));
        read_register(TIMEOUT_ALIGN, value);  check(value === 32'd400,  $sformatf("registers: alignment time-out %0d", value));
        read_register(TIMEOUT_WAIT, value);   check(value === 32'd1000, $sformatf("registers: wait time-out %0d", value));
        read_register(MIN_BITS, value);       check(value === 32'd512,  $sformatf("registers: minimum bits %0d", value));
        read_register(STATUS, value);         check(value === 32'h50000, $sformatf("registers: status %h", value));
        read_register(SIDEBAND, value);       check(value === 32'h1d5,  $sformatf("registers: sideband %h", value));
        read_register(ALIGN_FAIL, value);     check(value === 32'h0,    $sformatf("registers: marker flags %h", value));
        for (int w = 0; w < WIRES; w++) begin
            read_register(CODES + w, value);
            check(value === 32'h200000, $sformatf("registers: 4 mA code register %0d reads %h", w, value));
        end

        // Settings read back
        write_register(TIMEOUT_SECOND, 32'h1234_abcd);
        read_register(TIMEOUT_SECOND, value);
        check(value === 32'habcd, $sformatf("registers: second time-out reads %h", value));
        write_register(MIN_BITS, 32'h1234_0300);
        read_register(MIN_BITS, value);
        check(value === 32'h0300, $sformatf("registers: minimum bits reads %h", value));
        write_register(TIMEOUT_WAIT, 32'h0001_2345);
        read_register(TIMEOUT_WAIT, value);
        check(value === 32'h2345, $sformatf("registers: wait time-out reads %h", value));
        write_register(TIMEOUT_WAIT, 32'd1000);

        // FIFO flags stick until written ones clear them
        @(negedge clock);
        phy.fifo_overflow[6]  = 1'b1;
        phy.fifo_underflow[1] = 1'b1;
        @(negedge clock);
        phy.fifo_overflow  = '0;
        phy.fifo_underflow = '0;
        repeat (4) @(negedge clock);
        read_register(FIFO_FLAGS, value);
        check(value === 32'h0240, $sformatf("registers: FIFO flags %h, expected 0240", value));
        write_register(FIFO_FLAGS, 32'h0040);
        read_register(FIFO_FLAGS, value);
        check(value === 32'h0200, $sformatf("registers: FIFO flags %h after clearing overflow", value));
        write_register(FIFO_FLAGS, 32'hffff);
        read_register(FIFO_FLAGS, value);
        check(value === 32'h0000, $sformatf("registers: FIFO flags %h after clearing all", value));

        // Code writes reach the PHY and the aligner in the present mode only
        write_register(CODES + 8 + 3, {3'd5, 5'd19, 2'd0, 6'd17, 1'b0, 7'h45, 1'b0, 7'h0a});
        write_register(CODES + 0 + 3, {3'd2, 5'd9, 2'd0, 6'd40, 1'b0, 7'h11, 1'b0, 7'h22});
        read_register(CODES + 8 + 3, value);
        check(value === {3'd5, 5'd19, 2'd0, 6'd17, 1'b0, 7'h45, 1'b0, 7'h0a}, $sformatf("registers: 8 mA codes of wire 3 read %h", value));
        repeat (2) @(negedge clock);
        check(deskew[6*3 +: 6] === 6'd17 && trim_odd[7*3 +: 7] === 7'h45 && trim_even[7*3 +: 7] === 7'h0a,
              "registers: written 8 mA codes of wire 3 not at the PHY");
        check(dut.slip[5*3 +: 5] === 5'd19 && dut.delay[3*3 +: 3] === 3'd5,
              $sformatf("registers: slip %0d and delay %0d of wire 3 at the aligner", dut.slip[5*3 +: 5], dut.delay[3*3 +: 3]));

        // Training requests idle first, and ignores code writes while it runs
        write_register(CONTROL, 32'h1);
        repeat (4) @(negedge clock);
        check(busy === 1'b1 && side_request === 2'b01, $sformatf("registers: request %b in the first offset pass", side_request));
        write_register(CODES + 8 + 3, 32'h003f_7f7f);
        read_register(CODES + 8 + 3, value);
        check(value[21:16] === 6'd17, $sformatf("registers: code write during training was taken, %h", value));
        $display("result registers: %0d failures in %0d checks so far", failures, checks);
    endtask

    // The write clock of wire 0 steps 1 ns later in 125 ps steps, 16 words
    // apart, and back, while PRBS7 flows through the FIFO
    task automatic write_phase();
        int          words, lost, waited;
        logic [31:0] value;
        phy.defaults(112);
        cases++;
        $display("case write_phase: wire 0 through ser_32to16, rx_fifo and des_16to32, write clock 1000 ps after");
        $display("  clk250, stepped to 2000 ps and back by 125 ps every 16 words");
        link_delay = 1000;
        link_on    = 1'b1;
        restart();
        waited = 0;
        while (!link_locked && waited < 64) begin
            @(negedge clock);
            waited++;
        end
        check(link_locked === 1'b1, "write_phase: checker not locked within 64 word clocks");

        words = 0;
        lost  = 0;
        for (int step = 0; step < 18; step++) begin
            if (step >= 1 && step <= 8)  link_delay += 125;
            if (step >= 9 && step <= 16) link_delay -= 125;
            repeat (16) begin
                @(negedge clock);
                if (link_valid === 1'b1) words++;
                else                     lost++;
            end
        end
        repeat (3) @(negedge clock);
        read_register(FIFO_FLAGS, value);

        check(lost == 0, $sformatf("write_phase: %0d word clocks without a word", lost));
        check(link_errors_even == 0 && link_errors_odd == 0,
              $sformatf("write_phase: %0d even and %0d odd errors", link_errors_even, link_errors_odd));
        check(link_overflow === 1'b0 && link_underflow === 1'b0,
              $sformatf("write_phase: FIFO overflow %b underflow %b", link_overflow, link_underflow));
        check(value === 32'h0, $sformatf("write_phase: FIFO_FLAGS reads %h", value));
        check(link_bits >= 32 * words, $sformatf("write_phase: %0d bits checked for %0d words", link_bits, words));
        $display("result write_phase: %0d words, %0d lost, %0d bits checked, %0d errors, overflow %b underflow %b",
                 words, lost, link_bits, link_errors_even + link_errors_odd, link_overflow, link_underflow);
        link_on = 1'b0;
        phy.fifo_overflow  = '0;
        phy.fifo_underflow = '0;
    endtask

    // Handmade error maps, one rule per wire. An expected code of -1 means a
    // flagged wire left at its reset code, and judge low only prints.
    logic [63:0] even_map [0:7];
    logic [63:0] odd_map  [0:7];
    int          expected [0:7];

    task automatic run_centre(input logic judge, input string name);
        int          clocks;
        logic [7:0]  flags;
        logic [31:0] wires;
        phy.defaults(111);
        phy.use_map = 1'b1;
        flags       = '0;
        for (int w = 0; w < WIRES; w++) begin
            phy.error_map[2*w]     = even_map[w];
            phy.error_map[2*w + 1] = odd_map[w];
            flags[w]               = expected[w] < 0;
        end
        phy.refresh();
        cases++;
        $display("case %s: error maps in place of the eyes, %0.4f errors a bit at a marked code", name, phy.error_rate());
        for (int w = 0; w < WIRES; w++)
            $display("  wire %0d: even %h, odd %h", w, even_map[w], odd_map[w]);
        restart();
        run_training(clocks);
        read_register(WIRE_FAIL, wires);
        for (int w = 0; w < WIRES; w++) begin
            $display("map wire %0d code %0d flagged %0d", w, deskew[6*w +: 6], wires[w]);
            if (judge) begin
                check(wires[w] === flags[w], $sformatf("%s: wire %0d flag %b", name, w, wires[w]));
                check(deskew[6*w +: 6] === (expected[w] < 0 ? 6'd32 : 6'(expected[w])),
                      $sformatf("%s: wire %0d code %0d, expected %0d", name, w, deskew[6*w +: 6], expected[w]));
            end
        end
    endtask

    // Errors everywhere but the codes first to last
    function automatic logic [63:0] open_codes(input int first, input int last);
        logic [63:0] map = '1;
        for (int c = first; c <= last; c++) map[c] = 1'b0;
        return map;
    endfunction

    task automatic run_centre_default();
        even_map[0] = open_codes(10, 19) & open_codes(40, 49);  expected[0] = 14;   // equal runs, the first wins
        even_map[1] = open_codes(10, 15) & open_codes(40, 49);  expected[1] = 44;   // the longer second run
        even_map[2] = open_codes(10, 19) & open_codes(40, 45);  expected[2] = 14;   // the longer first run
        even_map[3] = open_codes(0, 20)  & open_codes(30, 35);  expected[3] = 32;   // a run from code 0 has no left edge
        even_map[4] = open_codes(50, 63) & open_codes(20, 24);  expected[4] = 22;   // a run to code 63 has no right edge
        even_map[5] = open_codes(5, 30);                        expected[5] = 25;   // odd errors close the even run
        even_map[6] = open_codes(30, 32);                       expected[6] = -1;   // three codes, under the minimum
        even_map[7] = '1;                                       expected[7] = -1;   // no eye
        for (int w = 0; w < WIRES; w++) odd_map[w] = even_map[w];
        odd_map[5] = open_codes(20, 50);
        run_centre(1'b1, "run_centre");
    endtask

    // Runs at the default minimum of four codes and one code short of it
    task automatic run_minimum();
        even_map[0] = open_codes(20, 23);                       expected[0] = 21;   // four codes
        even_map[1] = open_codes(20, 22);                       expected[1] = -1;   // three codes
        even_map[2] = open_codes(10, 13) & open_codes(40, 42);  expected[2] = 11;   // four beat three
        even_map[3] = open_codes(20, 23);                       expected[3] = 21;   // four on even, wider odd
        even_map[4] = open_codes(40, 44);                       expected[4] = 42;   // five codes
        even_map[5] = open_codes(1, 4);                         expected[5] = 2;    // four codes after code 0
        even_map[6] = open_codes(59, 62);                       expected[6] = 60;   // four codes before code 63
        even_map[7] = open_codes(30, 32);                       expected[7] = -1;   // three on even, four odd
        for (int w = 0; w < WIRES; w++) odd_map[w] = even_map[w];
        odd_map[3] = open_codes(18, 30);
        odd_map[7] = open_codes(30, 33);
        run_centre(1'b1, "run_minimum");
    endtask

    // Clean codes where the checker locks late. LAST leaves no word to check
    // after the lock, and EXACT and SHORT check 512 and 480 bits, the default
    // MIN_BITS and one word under it.
    localparam int LAST  = 30;
    localparam int EXACT = 14;
    localparam int SHORT = 15;
    localparam int EARLY = 4;

    task automatic late_lock();
        int wanted;
        even_map[0] = open_codes(20, 28);   expected[0] = 23;   late_words[0][28] = LAST;    // right edge
        even_map[1] = open_codes(19, 26);   expected[1] = 23;   late_words[1][19] = LAST;    // left edge
        even_map[2] = open_codes(40, 45);   expected[2] = -1;                                // every code
        even_map[3] = open_codes(20, 29);   expected[3] = 25;   late_words[3][20] = SHORT;   // under and at
        even_map[4] = open_codes(10, 25);   expected[4] = 20;   late_words[4][14] = LAST;    // splits the run
        even_map[5] = open_codes(30, 37);   expected[5] = 33;                                // early enough
        even_map[6] = open_codes(5, 12);    expected[6] = 8;                                 // no late lock
        even_map[7] = open_codes(50, 53);   expected[7] = -1;   late_words[7][53] = LAST;    // three real codes
        late_words[3][29] = EXACT;
        for (int c = 40; c <= 45; c++) late_words[2][c] = LAST;
        for (int c = 30; c <= 37; c++) late_words[5][c] = EARLY;
        for (int w = 0; w < WIRES; w++) odd_map[w] = even_map[w];
        run_centre(1'b1, "late_lock");

        // The inverted words must have left the bits intended
        for (int w = 0; w < WIRES; w++)
            for (int c = 0; c < 64; c++)
                if (late_words[w][c] != 0) begin
                    wanted = 32 * (LAST - late_words[w][c]);
                    check(judged_bits[w][c] == wanted,
                          $sformatf("late_lock: wire %0d code %0d checked %0d bits, expected %0d",
                                    w, c, judged_bits[w][c], wanted));
                    late_words[w][c] = 0;
                end
        $display("result late_lock: %0d, %0d and %0d bits checked at a late code of wires 0, 3 and 5",
                 judged_bits[0][28], judged_bits[3][29], judged_bits[5][30]);
    endtask

    // Maps from plusargs, map_even<w> and map_odd<w> in hex
    task automatic run_centre_plusargs();
        logic [63:0] even, odd;
        for (int w = 0; w < WIRES; w++) begin
            if (!$value$plusargs($sformatf("map_even%0d=%%h", w), even)
                || !$value$plusargs($sformatf("map_odd%0d=%%h", w), odd))
                $fatal(1, "map of wire %0d missing", w);
            even_map[w] = even;
            odd_map[w]  = odd;
            expected[w] = 0;
        end
        run_centre(1'b0, "map");
    endtask

    // ------------------------------------------------------------------------
    // Training trace
    // ------------------------------------------------------------------------
    // With +trace the training mode prints every code change at the PHY and,
    // for every deskew code, the checker state that the sequencer takes on
    // the next rising edge. All are sampled on the falling edge and carry the
    // training's word clock count. The phase and stage codes below copy the
    // sequencer's own and must follow any change there.
    localparam logic [2:0] TRACE_DESKEW = 3'd2;
    localparam logic [2:0] TRACE_JUDGE  = 3'd2;

    logic               tracing = 1'b0;
    logic [2:0]         traced_phase;
    logic [7*WIRES-1:0] traced_even, traced_odd;
    logic [6*WIRES-1:0] traced_deskew;

    // The logic keeps one error flag per sampler, so the trace counts errors
    // with checkers of its own, fed with the words, takes and clears of the
    // logic's checkers
    logic [16*WIRES-1:0] traced_errors_even, traced_errors_odd;

    for (genvar w = 0; w < WIRES; w++) begin : error_count
        logic        locked;
        logic [15:0] bits;

        prbs7_chk #(.COUNT_BITS(16)) check (
            .clock       (clock),
            .reset       (dut.data_wire[w].reset_wire),
            .clear       (dut.checker_clear[w]),
            .valid       (dut.aligned_valid[w] && dut.checker_take[w]),
            .word        (dut.aligned_word[32*w +: 32]),
            .locked      (locked),
            .bits        (bits),
            .errors_even (traced_errors_even[16*w +: 16]),
            .errors_odd  (traced_errors_odd[16*w +: 16])
        );
    end

    always @(negedge clock) if (tracing) begin
        if (dut.phase !== traced_phase)
            $display("trace clock %0d phase %0d", dut.clocks, dut.phase);
        for (int w = 0; w < WIRES; w++)
            if ({trim_even[7*w +: 7], trim_odd[7*w +: 7], deskew[6*w +: 6]}
                !== {traced_even[7*w +: 7], traced_odd[7*w +: 7], traced_deskew[6*w +: 6]})
                $display("trace clock %0d wire %0d even %0d odd %0d deskew %0d",
                         dut.clocks, w, trim_even[7*w +: 7], trim_odd[7*w +: 7], deskew[6*w +: 6]);
        if (dut.phase === TRACE_DESKEW && dut.waiting === 1'b0 && dut.sequencer.stage === TRACE_JUDGE)
            for (int w = 0; w < WIRES; w++)
                $display("trace clock %0d wire %0d sweep %0d locked %0d bits %0d errors_even %0d errors_odd %0d",
                         dut.clocks, w, deskew[6*w +: 6], dut.checker_locked[w], checked_bits[16*w +: 16],
                         traced_errors_even[16*w +: 16], traced_errors_odd[16*w +: 16]);
        traced_phase  = dut.phase;
        traced_even   = trim_even;
        traced_odd    = trim_odd;
        traced_deskew = deskew;
    end

    // ------------------------------------------------------------------------
    // Training on figures from plusargs
    // ------------------------------------------------------------------------
    // Error maps in place of the eyes, with the caller's raw offsets, trim
    // full scale, sensitivity, noise and seed. Clock crosstalk and the idle
    // mismatch are zero unless given, and +watchdog lowers the bench's own
    // limit. Each result is printed on a train line.
    function automatic real real_plusarg(input string name, input logic needed, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        if (needed) $fatal(1, "+%0s missing", name);
        return fallback;
    endfunction

    task automatic train_plusargs();
        int          seed, clocks, watchdog;
        logic [63:0] map;
        logic [31:0] status, samplers, wires, aligns, trained, value;
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "+seed missing");
        if (!$value$plusargs("mode=%d", value)) value = 1;
        phy.defaults(seed);
        mode               = value[0];
        phy.use_map        = 1'b1;
        phy.full_scale_mv  = real_plusarg("full_scale_mv", 1'b1, 0.0);
        phy.sensitivity_mv = real_plusarg("sensitivity_mv", 1'b1, 0.0);
        phy.noise_mv       = real_plusarg("noise_mv", 1'b1, 0.0);
        phy.crosstalk_mv   = real_plusarg("crosstalk_mv", 1'b0, 0.0);
        for (int s = 0; s < 16; s++) begin
            phy.offset_mv[s] = real_plusarg($sformatf("offset_mv%0d", s), 1'b1, 0.0);
            if (!$value$plusargs($sformatf("error_map%0d=%%h", s), map)) $fatal(1, "+error_map%0d missing", s);
            phy.error_map[s] = map;
        end
        for (int w = 0; w < WIRES; w++) begin
            phy.idle_mv[w]     = real_plusarg($sformatf("idle_mv%0d", w), 1'b0, 0.0);
            phy.idle_mv[8 + w] = phy.idle_mv[w];
        end
        phy.refresh();
        if ($value$plusargs("watchdog=%d", watchdog)) word_clock_limit = watchdog;
        $display("train seed %0d, %0s, error maps, trim full scale %0.3f mV, sensitivity %0.3f mV, noise %0.3f mV rms,",
                 seed, mode ? "8 mA" : "4 mA", phy.full_scale_mv, phy.sensitivity_mv, phy.noise_mv);
        $display("train clock crosstalk %0.3f mV peak, limit %0d word clocks", phy.crosstalk_mv, word_clock_limit);

        restart();
        tracing = $test$plusargs("trace");
        run_training(clocks);
        if (failures != 0) $fatal(1, "training did not run to its end within %0d word clocks", word_clock_limit);
        read_register(STATUS, status);
        read_register(SAMPLER_FAIL, samplers);
        read_register(WIRE_FAIL, wires);
        read_register(ALIGN_FAIL, aligns);
        read_register(TRAINED, trained);
        tracing = 1'b0;
        $display("train clocks %0d", clocks);
        $display("train timeouts %b", status[5:2]);
        for (int w = 0; w < WIRES; w++)
            $display("train wire %0d code %0d even %0d odd %0d trained %0d deskew_flag %0d even_flag %0d odd_flag %0d align_flag %0d",
                     w, deskew[6*w +: 6], trim_even[7*w +: 7], trim_odd[7*w +: 7], trained[w], wires[w],
                     samplers[2*w], samplers[2*w + 1], aligns[w]);
        $display("train end");
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    // +case=NAME runs one case alone
    function automatic logic chosen(input string name);
        string only;
        if (!$value$plusargs("case=%s", only)) return 1'b1;
        return only == name;
    endfunction

    initial begin
        repeat (2) @(negedge clock);
        if ($test$plusargs("train")) begin
            train_plusargs();
        end else if ($test$plusargs("maps")) begin
            run_centre_plusargs();
        end else begin
            if (chosen("normal"))         normal();
            if (chosen("offset_range"))   offset_range();
            if (chosen("slow_half_ui"))   slow_half_ui();
            if (chosen("closed_eye"))     closed_eye();
            if (chosen("min_run"))        min_run();
            if (chosen("second_pass"))    second_pass();
            if (chosen("deskew_timeout")) deskew_timeout();
            if (chosen("dead_receiver"))  dead_receiver();
            if (chosen("mode_change"))    mode_change();
            if (chosen("abort_local"))    abort_case("abort_local", DESKEW, 30, 1'b0);
            if (chosen("abort_far"))      abort_case("abort_far", DESKEW, 30, 1'b1);
            if (chosen("abort_far_align")) abort_case("abort_far_align", ALIGN, 0, 1'b1);
            if (chosen("align_late7"))    alignment("align_late7", 8'h80);
            if (chosen("align_late06"))   alignment("align_late06", 8'h7f);
            if (chosen("corrupt_marker")) corrupt_marker();
            if (chosen("far_restart"))    far_restart();
            if (chosen("transmit"))       transmit();
            if (chosen("registers"))      registers();
            if (chosen("write_phase"))    write_phase();
            if (chosen("run_centre"))     run_centre_default();
            if (chosen("run_minimum"))    run_minimum();
            if (chosen("late_lock"))      late_lock();
            if (normal_clocks >= 0) begin
                $display("training_word_clocks = %0d", normal_clocks);
                $display("wires_trained = %0d", normal_trained);
            end
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule

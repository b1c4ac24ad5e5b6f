// ---------------------------------------------------------------------------
// logic_bench.sv    training of eight wires around the PHY model
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module logic_bench;

    localparam int WIRES    = 8;
    localparam int WATCHDOG = 30000;     // word clocks allowed for one training

    // Registers
    localparam logic [7:0] CONTROL        = 8'h00;
    localparam logic [7:0] STATUS         = 8'h01;
    localparam logic [7:0] SAMPLER_FAIL   = 8'h02;
    localparam logic [7:0] WIRE_FAIL      = 8'h03;
    localparam logic [7:0] FIFO_FLAGS     = 8'h04;
    localparam logic [7:0] TRAINED        = 8'h05;
    localparam logic [7:0] TRAIN_CLOCKS   = 8'h06;
    localparam logic [7:0] MIN_RUN        = 8'h08;
    localparam logic [7:0] TIMEOUT_FIRST  = 8'h09;
    localparam logic [7:0] TIMEOUT_DESKEW = 8'h0a;
    localparam logic [7:0] TIMEOUT_SECOND = 8'h0b;
    localparam logic [7:0] TX_IDLE        = 8'h0c;
    localparam logic [7:0] CODES          = 8'h10;

    logic                   clock = 1'b0, reset = 1'b1, mode = 1'b1;
    logic [7:0]             address = '0;
    logic [31:0]            write_data = '0;
    logic                   write_enable = 1'b0;
    logic [31:0]            read_data;
    logic                   busy, done;
    logic [32*WIRES-1:0]    tx_word, rx_word;
    logic [WIRES-1:0]       tx_idle, rx_valid, fifo_overflow, fifo_underflow;
    logic [7*WIRES-1:0]     trim_even, trim_odd;
    logic [6*WIRES-1:0]     deskew;

    foyer_logic dut (.*);
    phy_model   phy (.*);

    always #4000 clock = ~clock;

    int failures = 0, checks = 0, cases = 0;
    int normal_clocks = -1, normal_trained = -1;

    // ------------------------------------------------------------------------
    // Checks and the register bus
    // ------------------------------------------------------------------------
    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("  miss: %s", what);
        end
    endtask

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
        @(negedge clock);
        value = read_data;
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
        while (!(done === 1'b1) && waited < WATCHDOG) begin
            @(negedge clock);
            waited++;
        end
        check(done === 1'b1, $sformatf("training did not end within %0d word clocks", WATCHDOG));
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
    // Result checks
    // ------------------------------------------------------------------------
    // Status against the expected flags, then every code that should have
    // trained against the model: trims within trim_tolerance_mv() of the idle
    // offset at the wire's final code, deskew within one step of the middle
    // of both samplers' eyes.
    task automatic expect_result(input string name, input logic [15:0] sampler_flags,
                                 input logic [7:0] wire_flags, input logic [2:0] timeouts,
                                 output int trained_wires);
        logic [31:0] status, samplers, wires, trained;
        real         residual, worst_residual, distance, worst_distance;
        read_register(STATUS, status);
        read_register(SAMPLER_FAIL, samplers);
        read_register(WIRE_FAIL, wires);
        read_register(TRAINED, trained);
        check(status[1] === 1'b1 && status[0] === 1'b0, $sformatf("%s: status %h, not done", name, status));
        check(status[4:2] === timeouts, $sformatf("%s: time-outs %b, expected %b", name, status[4:2], timeouts));
        check(samplers[15:0] === sampler_flags, $sformatf("%s: sampler flags %h, expected %h", name, samplers[15:0], sampler_flags));
        check(wires[7:0] === wire_flags, $sformatf("%s: wire flags %h, expected %h", name, wires[7:0], wire_flags));
        for (int w = 0; w < WIRES; w++)
            check(trained[w] === !(wire_flags[w] || sampler_flags[2*w] || sampler_flags[2*w + 1]),
                  $sformatf("%s: trained flag of wire %0d is %b", name, w, trained[w]));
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
        wait_phase(3'd1, "second_pass");
        @(negedge clock);
        for (int w = 0; w < WIRES; w++)
            check(deskew[6*w +: 6] === 6'd5, $sformatf("second_pass: wire %0d at code %0d in the first pass", w, deskew[6*w +: 6]));
        wait_phase(3'd2, "second_pass");
        repeat (4) @(negedge clock);
        for (int w = 0; w < WIRES; w++) begin
            first[2*w]     = trim_even[7*w +: 7];
            first[2*w + 1] = trim_odd[7*w +: 7];
        end
        for (int s = 0; s < 16; s++)
            check($abs(phy.idle_offset_mv(s / 2, s % 2, 5) - phy.trim_mv(first[s])) <= trim_tolerance_mv(),
                  $sformatf("second_pass: first-pass trim %h of sampler %0d", first[s], s));
        wait_phase(3'd4, "second_pass");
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
        check(clocks >= 1000 && clocks < 1500, $sformatf("deskew_timeout: %0d word clocks", clocks));
        $display("result deskew_timeout: %0d word clocks", clocks);
    endtask

    // No received word ever arrives, so every phase times out
    task automatic dead_receiver();
        int clocks, trained;
        phy.defaults(108);
        phy.receiving = 1'b0;
        describe("dead_receiver");
        restart();
        write_register(TIMEOUT_FIRST, 32'd100);
        write_register(TIMEOUT_DESKEW, 32'd300);
        write_register(TIMEOUT_SECOND, 32'd200);
        run_training(clocks);
        expect_result("dead_receiver", 16'hffff, 8'hff, 3'b111, trained);
        for (int w = 0; w < WIRES; w++)
            check(trim_even[7*w +: 7] === 7'h00 && trim_odd[7*w +: 7] === 7'h00,
                  $sformatf("dead_receiver: wire %0d trims %h %h", w, trim_even[7*w +: 7], trim_odd[7*w +: 7]));
        check(clocks >= 600 && clocks < 610, $sformatf("dead_receiver: %0d word clocks", clocks));
        $display("result dead_receiver: %0d word clocks", clocks);
    endtask

    // Each mode trains its own set, and a mode change reloads it
    task automatic mode_change();
        int                  clocks, trained;
        logic [7*WIRES-1:0]  even_fast, odd_fast, even_slow, odd_slow;
        logic [6*WIRES-1:0]  deskew_fast, deskew_slow;
        logic [31:0]         value;
        phy.defaults(109);
        mode = 1'b1;
        describe("mode_change");
        restart();
        run_training(clocks);
        expect_result("mode_change 8 mA", 16'h0000, 8'h00, 3'b000, trained);
        {even_fast, odd_fast, deskew_fast} = {trim_even, trim_odd, deskew};

        mode = 1'b0;
        repeat (4) @(negedge clock);
        check(trim_even === '0 && trim_odd === '0 && deskew === {WIRES{6'd32}},
              "mode_change: the untrained 4 mA set is not at its reset codes");
        run_training(clocks);
        expect_result("mode_change 4 mA", 16'h0000, 8'h00, 3'b000, trained);
        {even_slow, odd_slow, deskew_slow} = {trim_even, trim_odd, deskew};
        check(deskew_slow !== deskew_fast && {even_slow, odd_slow} !== {even_fast, odd_fast},
              "mode_change: both modes trained to the same codes");

        mode = 1'b1;
        repeat (4) @(negedge clock);
        check({trim_even, trim_odd, deskew} === {even_fast, odd_fast, deskew_fast}, "mode_change: 8 mA codes not reloaded");
        mode = 1'b0;
        repeat (4) @(negedge clock);
        check({trim_even, trim_odd, deskew} === {even_slow, odd_slow, deskew_slow}, "mode_change: 4 mA codes not reloaded");

        for (int w = 0; w < WIRES; w++) begin
            read_register(CODES + w, value);
            check(value === {10'd0, deskew_slow[6*w +: 6], 1'b0, odd_slow[7*w +: 7], 1'b0, even_slow[7*w +: 7]},
                  $sformatf("mode_change: 4 mA register of wire %0d reads %h", w, value));
            read_register(CODES + 8 + w, value);
            check(value === {10'd0, deskew_fast[6*w +: 6], 1'b0, odd_fast[7*w +: 7], 1'b0, even_fast[7*w +: 7]},
                  $sformatf("mode_change: 8 mA register of wire %0d reads %h", w, value));
        end
        mode = 1'b1;
    endtask

    // Defaults, settings, FIFO flags, idle and code writes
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
        read_register(TX_IDLE, value);        check(value === 32'hff,   $sformatf("registers: idle %h", value));
        read_register(STATUS, value);         check(value === 32'h10000, $sformatf("registers: status %h", value));
        check(tx_idle === 8'hff, "registers: transmitters not idle after reset");
        for (int w = 0; w < WIRES; w++) begin
            read_register(CODES + w, value);
            check(value === 32'h200000, $sformatf("registers: 4 mA code register %0d reads %h", w, value));
        end

        // Settings read back
        write_register(TIMEOUT_SECOND, 32'h1234_abcd);
        read_register(TIMEOUT_SECOND, value);
        check(value === 32'habcd, $sformatf("registers: second time-out reads %h", value));
        write_register(TX_IDLE, 32'h0f);
        repeat (2) @(negedge clock);
        check(tx_idle === 8'h0f, $sformatf("registers: tx_idle %h after writing 0f", tx_idle));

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

        // Code writes reach the PHY in the present mode only
        write_register(CODES + 8 + 3, {10'd0, 6'd17, 1'b0, 7'h45, 1'b0, 7'h0a});
        write_register(CODES + 0 + 3, {10'd0, 6'd40, 1'b0, 7'h11, 1'b0, 7'h22});
        repeat (2) @(negedge clock);
        check(deskew[6*3 +: 6] === 6'd17 && trim_odd[7*3 +: 7] === 7'h45 && trim_even[7*3 +: 7] === 7'h0a,
              "registers: written 8 mA codes of wire 3 not at the PHY");

        // Training owns idle, and ignores code writes while it runs
        write_register(CONTROL, 32'h1);
        repeat (4) @(negedge clock);
        check(busy === 1'b1 && tx_idle === 8'hff, $sformatf("registers: tx_idle %h in the first offset pass", tx_idle));
        write_register(CODES + 8 + 3, 32'h003f_7f7f);
        read_register(CODES + 8 + 3, value);
        check(value[21:16] === 6'd17, $sformatf("registers: code write during training was taken, %h", value));
        $display("result registers: %0d failures in %0d checks so far", failures, checks);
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
        if ($test$plusargs("maps")) begin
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
            if (chosen("registers"))      registers();
            if (chosen("run_centre"))     run_centre_default();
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

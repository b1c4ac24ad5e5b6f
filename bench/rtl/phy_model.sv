// ---------------------------------------------------------------------------
// phy_model.sv    behavioural eight-wire PHY for the logic benches
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module phy_model #(
    parameter int WIRES   = 8,
    parameter int LATENCY = 3        // word clocks from a sample to rx_word
) (
    input  logic                   clock,
    input  logic                   mode,

    // Sideband of the far side
    input  logic [1:0]             side_request,
    output logic [1:0]             far_request,
    output logic [1:0]             far_report,
    output logic                   far_mode,

    input  logic [7*WIRES-1:0]     trim_even,
    input  logic [7*WIRES-1:0]     trim_odd,
    input  logic [6*WIRES-1:0]     deskew,
    output logic [32*WIRES-1:0]    rx_word,
    output logic [WIRES-1:0]       rx_valid,
    output logic [WIRES-1:0]       fifo_overflow,
    output logic [WIRES-1:0]       fifo_underflow
);

    localparam real UI_PS = 250.0;
    localparam real PI    = 3.14159265358979;

    // ------------------------------------------------------------------------
    // Stated figures, set by defaults() and changed by the bench per case
    // ------------------------------------------------------------------------
    // Sampler s of wire w is index 2w + s (s = 1 for odd). Figures that follow
    // the driver mode are indexed 8 * mode + w, mode 1 being 8 mA.
    real full_scale_mv;              // trim DAC full scale, LSB = full scale / 63
    real step_ps;                    // deskew step
    real sensitivity_mv;             // decisions spread evenly over +-sensitivity / 2
    real noise_mv;                   // Gaussian input noise, rms
    real crosstalk_mv;               // forwarded clock at the sampler input, peak
    int  error_bits;                 // outside the eye a bit errs with odds 2^-error_bits
    real amplitude_mv   [0:1];       // data at the sampler inside the eye, per mode
    real offset_mv      [0:15];      // raw sampler offset
    real idle_mv        [0:15];      // transmit pair mismatch at the pads in idle
    real skew_ps        [0:15];      // even sampling instant at code 0 less the eye centre
    real duty_ps        [0:7];       // odd sampler's lag beyond half a clock period
    real crosstalk_deg  [0:7];       // phase of the clock crosstalk at code 0
    real eye_ps         [0:7];       // error-free eye width
    logic        use_map;            // error maps in place of the eyes
    logic [63:0] error_map [0:15];   // set bit: errors at that code
    logic        receiving;          // low holds rx_valid low

    // Far side
    int          follow_clocks;      // word clocks from a request to the far transmitters
    logic        far_reset;          // far side in reset, reports off and idles
    logic        far_deaf;           // far side ignores the request and idles
    logic        far_mode_apart;     // far driver mode set apart from the local pin
    logic        far_mode_setting;   // far driver mode while apart
    logic [1:0]  far_asking;         // far side's request to the near transmitters
    int          rotation   [0:7];   // bits the received words are late, 0 to 31
    int          word_delay [0:7];   // whole words the received words are late
    logic [31:0] marker_flip[0:7];   // bits flipped in every marker word sent

    logic [31:0] random [0:15];

    // Per-sampler figures, kept until a code, idle or the mode changes
    logic [15:0] cached_key    [0:15];
    logic        cached        [0:15];
    real         cached_offset [0:15];
    logic        cached_window [0:15];

    // Defaults
    // The ff trim full scale is the transistor sampler's (104 mV), offsets
    // stay within the largest of its mismatch run (25.8 mV), and the clock
    // crosstalk is the 8 mV peak of the plan's budget. Mode 0 (4 mA) halves
    // the idle mismatch and moves the skew by 24 ps.
    task automatic defaults(input int seed);
        real offsets [0:15];
        real idles   [0:7];
        real skews   [0:7];
        real duties  [0:7];
        offsets = '{12.4, -7.9, -18.6, 3.1, 25.8, -21.3, 4.7, 16.2,
                    -23.3, -0.6, 9.9, -14.8, -5.2, 20.5, 0.3, -11.7};
        idles   = '{3.1, -5.4, 6.8, -1.2, 2.5, -6.9, 0.8, -3.7};
        skews   = '{-212.0, -35.0, -160.0, -98.0, -241.0, -7.0, -130.0, -64.0};
        duties  = '{0.0, 6.0, -4.0, 10.0, -8.0, 0.0, 5.0, -10.0};

        full_scale_mv   = 104.0;
        step_ps         = 8.0;
        sensitivity_mv  = 10.0;
        noise_mv        = 1.0;
        crosstalk_mv    = 8.0;
        error_bits      = 4;
        amplitude_mv[0] = 60.0;
        amplitude_mv[1] = 90.0;
        for (int s = 0; s < 16; s++) offset_mv[s] = offsets[s];
        for (int w = 0; w < 8; w++) begin
            idle_mv[8 + w]   = idles[w];
            idle_mv[w]       = idles[w] / 2.0;
            skew_ps[8 + w]   = skews[w];
            skew_ps[w]       = skews[w] + 24.0;
            duty_ps[w]       = duties[w];
            crosstalk_deg[w] = 45.0 * w;
            eye_ps[w]        = 0.65 * UI_PS;
        end
        use_map          = 1'b0;
        receiving        = 1'b1;
        follow_clocks    = 3;
        far_reset        = 1'b0;
        far_deaf         = 1'b0;
        far_mode_apart   = 1'b0;
        far_mode_setting = 1'b1;
        far_asking       = 2'b01;
        for (int w = 0; w < 8; w++) begin
            rotation[w]    = 0;
            word_delay[w]  = 0;
            marker_flip[w] = '0;
        end
        for (int s = 0; s < 16; s++) begin
            cached[s]    = 1'b0;
            error_map[s] = '0;
            random[s]    = 32'h9e3779b9 * (s + 1) ^ 32'(seed);
            if (random[s] == 0) random[s] = 32'h1;
        end
        fifo_overflow  = '0;
        fifo_underflow = '0;
    endtask

    // The slow-corner figures: trim full scale 90.5 mV, 16 ps step
    task automatic slow_corner();
        full_scale_mv  = 90.5;
        step_ps        = 16.0;
        sensitivity_mv = 15.0;
        noise_mv       = 1.5;
        refresh();
    endtask

    // Call after changing a figure outside defaults()
    task automatic refresh();
        for (int s = 0; s < 16; s++) cached[s] = 1'b0;
    endtask

    initial defaults(1);

    // ------------------------------------------------------------------------
    // Figures the bench checks against
    // ------------------------------------------------------------------------
    function real lsb_mv();
        return full_scale_mv / 63.0;
    endfunction

    function real wrap_ps(input real time_ps);
        return time_ps - UI_PS * $floor((time_ps + UI_PS / 2.0) / UI_PS);
    endfunction

    function real position_ps(input int w, input int s, input int code);
        return wrap_ps(skew_ps[8*mode + w] + code * step_ps + s * duty_ps[w]);
    endfunction

    // Distance from the middle of both samplers' eyes
    function real centre_distance_ps(input int w, input int code);
        return $abs(wrap_ps(skew_ps[8*mode + w] + code * step_ps + duty_ps[w] / 2.0));
    endfunction

    function logic in_eye(input int w, input int s, input int code);
        if (use_map) return !error_map[2*w + s][code];
        return $abs(position_ps(w, s, code)) < eye_ps[w] / 2.0;
    endfunction

    // The odd sampler sees the 2 GHz crosstalk half a period later
    function real crosstalk_at(input int w, input int s, input int code);
        real phase;
        phase = 2.0 * PI * (skew_ps[8*mode + w] + code * step_ps) / (2.0 * UI_PS) + crosstalk_deg[w] * PI / 180.0;
        return (s == 1 ? -1.0 : 1.0) * crosstalk_mv * $cos(phase);
    endfunction

    function real idle_offset_mv(input int w, input int s, input int code);
        return offset_mv[2*w + s] + idle_mv[8*mode + w] + crosstalk_at(w, s, code);
    endfunction

    function real data_offset_mv(input int w, input int s, input int code);
        return offset_mv[2*w + s] + crosstalk_at(w, s, code);
    endfunction

    // Sign high raises the decision threshold
    function real trim_mv(input logic [6:0] trim);
        return (trim[6] ? 1.0 : -1.0) * trim[5:0] * lsb_mv();
    endfunction

    // ------------------------------------------------------------------------
    // Far side
    // ------------------------------------------------------------------------
    // The far transmitters take the near request follow_clocks word clocks
    // after it leaves, and report what they send one clock later. The words
    // reach the samplers rotated and delayed per wire, and every word sent is
    // kept by its index for the bench to compare with the aligned words.
    localparam logic [1:0] OFF    = 2'b00;
    localparam logic [1:0] IDLE   = 2'b01;
    localparam logic [1:0] PRBS   = 2'b11;
    localparam logic [1:0] MARKER = 2'b10;
    localparam int         DEPTH  = 16;
    localparam int         KEPT   = 256;
    localparam logic [55:0] SEEDS = {7'h11, 7'h6a, 7'h47, 7'h23, 7'h5c, 7'h39, 7'h72, 7'h0b};

    logic [1:0]          requested [0:31];
    logic [1:0]          sending = IDLE;
    logic [2:0]          marker_number = '0;
    logic [31:0]         marker;
    logic [32*WIRES-1:0] far_prbs;
    logic [32*WIRES-1:0] far_word;
    logic [31:0]         history      [0:WIRES-1][0:DEPTH-1];
    logic                idle_history [0:WIRES-1][0:DEPTH-1];
    logic [32*WIRES-1:0] line_word;
    logic [WIRES-1:0]    line_idle = '1;
    logic [31:0]         sent [0:WIRES-1][0:KEPT-1];
    int                  sent_count = 0;

    initial begin
        far_report = OFF;
        for (int k = 0; k < 32; k++) requested[k] = OFF;
        for (int w = 0; w < WIRES; w++)
            for (int k = 0; k < DEPTH; k++) begin
                history[w][k]      = '0;
                idle_history[w][k] = 1'b1;
            end
    end

    marker_word far_marker (.number(marker_number), .word(marker));

    // The far generators run from the first word clock on
    logic far_start = 1'b1;

    always @(posedge clock) far_start <= 1'b0;

    for (genvar w = 0; w < WIRES; w++) begin : far_wire
        prbs7_gen generator (.clock(clock), .reset(far_start), .enable(1'b1), .seed(SEEDS[7*w +: 7]),
                             .word(far_prbs[32*w +: 32]));
        assign far_word[32*w +: 32] = (sending == MARKER) ? marker ^ marker_flip[w] : far_prbs[32*w +: 32];
    end

    assign far_request = far_asking;
    assign far_mode    = far_mode_apart ? far_mode_setting : mode;

    always @(posedge clock) begin
        for (int k = 31; k > 0; k--) requested[k] <= requested[k - 1];
        requested[0] <= side_request;
        if (far_reset || far_deaf)                        sending <= IDLE;
        else if (requested[follow_clocks - 1] == PRBS)    sending <= PRBS;
        else if (requested[follow_clocks - 1] == MARKER)  sending <= MARKER;
        else                                              sending <= IDLE;
        far_report    <= far_reset ? OFF : sending;
        marker_number <= (sending == MARKER) ? marker_number + 3'd1 : 3'd0;
    end

    // Word sent on wire w with the given index
    function logic [31:0] sent_word(input int w, input int index);
        return sent[w][index % KEPT];
    endfunction

    task automatic send();
        logic [63:0] pair;
        int          late;
        for (int w = 0; w < WIRES; w++) begin
            for (int k = DEPTH - 1; k > 0; k--) begin
                history[w][k]      = history[w][k - 1];
                idle_history[w][k] = idle_history[w][k - 1];
            end
            history[w][0]      = far_word[32*w +: 32];
            idle_history[w][0] = sending == IDLE;
            sent[w][sent_count % KEPT] = far_word[32*w +: 32];
            late = word_delay[w];
            pair = {history[w][late], history[w][late + 1]};
            line_word[32*w +: 32] = (rotation[w] == 0) ? history[w][late] : 32'(pair >> (32 - rotation[w]));
            line_idle[w]          = idle_history[w][late];
        end
        sent_count++;
    endtask

    // ------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------
    // Static functions, because Icarus builds a new frame for every call of an
    // automatic one and the model makes about a million calls per training.

    // xorshift32, one state per sampler
    function logic [31:0] draw(input int s);
        logic [31:0] x;
        x = random[s];
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        x = x ^ (x << 5);
        random[s] = x;
        draw = x;
    endfunction

    function real uniform(input int s);
        uniform = draw(s) / 4294967296.0;
    endfunction

    // Each bit set with odds 2^-error_bits
    function logic [31:0] flips(input int s);
        flips = '1;
        for (int k = 0; k < error_bits; k++) flips = flips & draw(s);
    endfunction

    function real error_rate();
        error_rate = 2.0 ** (-error_bits);
    endfunction

    // Four uniforms give the Gaussian noise, one more the sensitivity spread
    function logic decide(input int s, input real input_mv);
        real spread, noise;
        spread = sensitivity_mv / 2.0 + 6.0 * noise_mv;
        if (input_mv > spread) begin
            decide = 1'b1;
        end else if (input_mv < -spread) begin
            decide = 1'b0;
        end else begin
            noise = -2.0;
            for (int k = 0; k < 4; k++) noise = noise + uniform(s);
            noise  = noise_mv * $sqrt(3.0) * noise;
            noise  = noise + sensitivity_mv * (uniform(s) - 0.5);
            decide = input_mv + noise > 0.0;
        end
    endfunction

    // Bits j = s, s + 2, ... of one wire's word, decided by sampler s
    function logic [31:0] receive(input int w, input int s);
        int          code, sampler;
        real         offset, level, spread;
        logic        window;
        logic [6:0]  trim;
        logic [15:0] key;
        logic [31:0] mask;
        mask    = (s == 1) ? 32'haaaa_aaaa : 32'h5555_5555;
        code    = deskew[6*w +: 6];
        trim    = (s == 1) ? trim_odd[7*w +: 7] : trim_even[7*w +: 7];
        sampler = 2*w + s;
        key     = {mode, line_idle[w], 6'(code), 1'b0, trim};
        if (!cached[sampler] || cached_key[sampler] !== key) begin
            cached_offset[sampler] = (line_idle[w] ? idle_offset_mv(w, s, code) : data_offset_mv(w, s, code))
                                   - trim_mv(trim);
            cached_window[sampler] = in_eye(w, s, code);
            cached_key[sampler]    = key;
            cached[sampler]        = 1'b1;
        end
        offset  = cached_offset[sampler];
        window  = cached_window[sampler];
        level   = line_idle[w] ? 0.0 : amplitude_mv[mode];
        spread  = sensitivity_mv / 2.0 + 6.0 * noise_mv;
        receive = '0;

        // Far from the threshold every decision is known
        if (line_idle[w] && $abs(offset) > spread)
            receive = (offset > 0.0) ? mask : '0;
        else if (!line_idle[w] && $abs(offset) + spread < level)
            receive = line_word[32*w +: 32] & mask;
        else
            for (int j = s; j < 32; j += 2)
                receive[j] = decide(sampler, (line_idle[w] ? 0.0 : line_word[32*w + j] ? level : -level) + offset);

        if (!line_idle[w] && !window) receive = receive ^ (flips(sampler) & mask);
    endfunction

    // ------------------------------------------------------------------------
    // Receive pipeline
    // ------------------------------------------------------------------------
    logic [32*WIRES-1:0] queue [0:LATENCY-1];
    int                  filled = 0;
    logic [31:0]         fresh;

    always @(posedge clock) begin
        send();
        for (int k = LATENCY - 1; k > 0; k--) queue[k] <= queue[k - 1];
        for (int w = 0; w < WIRES; w++) begin
            fresh = receive(w, 0);
            fresh = fresh | receive(w, 1);
            queue[0][32*w +: 32] <= fresh;
        end
        rx_word  <= queue[LATENCY - 1];
        rx_valid <= {WIRES{receiving && filled > LATENCY}};
        if (filled <= LATENCY) filled <= filled + 1;
    end

endmodule

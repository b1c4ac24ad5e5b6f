// ---------------------------------------------------------------------------
// pair_phy.sv    one direction of the chiplet pair, behavioural
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module pair_phy #(
    parameter int WIRES     = 8,
    parameter int DIRECTION = 0,     // picks the wire figures, 0 for A to B
    parameter int LATENCY   = 2      // sent words between a transmit word and its receive word
) (
    // Near side, its word clock doubling as the forwarded clock
    input  logic                   near_clock,
    input  logic                   forwarding,
    input  logic [32*WIRES-1:0]    tx_word,
    input  logic [WIRES-1:0]       tx_idle,
    input  logic [WIRES-1:0]       tx_marker,

    // Far side
    input  logic                   far_clock,
    input  logic [7*WIRES-1:0]     trim_even,
    input  logic [7*WIRES-1:0]     trim_odd,
    input  logic [6*WIRES-1:0]     deskew,
    output logic [32*WIRES-1:0]    rx_word,
    output logic [WIRES-1:0]       rx_valid,
    output logic [WIRES-1:0]       fifo_overflow,
    output logic [WIRES-1:0]       fifo_underflow,

    // Every bit of the word sent in idle, some bit from a marker word
    output logic [WIRES-1:0]       rx_idle,
    output logic [WIRES-1:0]       rx_marker
);

    localparam int  DEPTH      = 128;
    localparam real UI_PS      = 250.0;
    localparam real STEP_PS    = 8.0;
    localparam real EYE_PS     = 0.65 * UI_PS;
    localparam real LSB_MV     = 104.0 / 63.0;
    localparam real DITHER_MV  = 0.25;     // per serial position, +-1.9 mV across a sampler's 16 bits

    // ------------------------------------------------------------------------
    // Wire figures
    // ------------------------------------------------------------------------
    // Rotation, word delay, eye position and offsets differ on every wire
    // and in each direction. The model holds no random state, so a training
    // that is disturbed and restarted must end at an undisturbed run's codes.
    int  rotation   [0:7];
    int  word_delay [0:7];
    real skew_ps    [0:7];
    real duty_ps    [0:7];
    real offset_mv  [0:15];

    initial begin
        if (DIRECTION == 0) begin
            rotation   = '{0, 1, 16, 31, 7, 24, 3, 12};
            word_delay = '{0, 3, 1, 2, 0, 1, 3, 2};
            skew_ps    = '{-212.0, -35.0, -160.0, -98.0, -241.0, -7.0, -130.0, -64.0};
            duty_ps    = '{0.0, 6.0, -4.0, 10.0, -8.0, 0.0, 5.0, -10.0};
            offset_mv  = '{12.4, -7.9, -18.6, 3.1, 25.8, -21.3, 4.7, 16.2,
                           -23.3, -0.6, 9.9, -14.8, -5.2, 20.5, 0.3, -11.7};
        end else begin
            rotation   = '{29, 0, 5, 18, 31, 1, 9, 22};
            word_delay = '{2, 0, 3, 1, 1, 3, 0, 2};
            skew_ps    = '{-47.0, -188.0, -121.0, -230.0, -16.0, -149.0, -83.0, -202.0};
            duty_ps    = '{4.0, -6.0, 0.0, 8.0, -2.0, 10.0, -9.0, 3.0};
            offset_mv  = '{-9.2, 14.6, 2.2, -19.4, 22.7, 6.1, -3.3, -15.9,
                           17.8, -12.5, 0.9, 8.4, -24.6, 11.3, -6.8, 19.9};
        end
    end

    // ------------------------------------------------------------------------
    // Sent words
    // ------------------------------------------------------------------------
    // Taken on the falling edge, half a clock after the transmit register
    // moved, and kept with their state and index for the far receiver and
    // the bench. A word is marked as a marker while tx_marker is high and
    // for one word after, so a marker word registered a clock behind the
    // state is never missed.
    logic [31:0]      sent        [0:WIRES-1][0:DEPTH-1];
    logic             sent_idle   [0:WIRES-1][0:DEPTH-1];
    logic             sent_marker [0:WIRES-1][0:DEPTH-1];
    logic [WIRES-1:0] marker_before = '0;
    int               sent_count = 0;

    always @(negedge near_clock) if (forwarding) begin
        for (int w = 0; w < WIRES; w++) begin
            sent[w][sent_count % DEPTH]        = tx_word[32*w +: 32];
            sent_idle[w][sent_count % DEPTH]   = tx_idle[w];
            sent_marker[w][sent_count % DEPTH] = tx_marker[w] || marker_before[w];
        end
        marker_before = tx_marker;
        sent_count++;
    end

    function automatic logic [31:0] sent_word(input int w, input int index);
        return sent[w][index % DEPTH];
    endfunction

    // ------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------
    function automatic real wrap_ps(input real time_ps);
        return time_ps - UI_PS * $floor((time_ps + UI_PS / 2.0) / UI_PS);
    endfunction

    function automatic real position_ps(input int w, input int s, input int code);
        return wrap_ps(skew_ps[w] + code * STEP_PS + s * duty_ps[w]);
    endfunction

    // Distance from the middle of both samplers' eyes
    function automatic real centre_distance_ps(input int w, input int code);
        return $abs(wrap_ps(skew_ps[w] + code * STEP_PS + duty_ps[w] / 2.0));
    endfunction

    function automatic real trim_mv(input logic [6:0] trim);
        return (trim[6] ? 1.0 : -1.0) * trim[5:0] * LSB_MV;
    endfunction

    function automatic real residual_mv(input int w, input int s, input logic [6:0] trim);
        return offset_mv[2*w + s] - trim_mv(trim);
    endfunction

    // Decisions of one sampler in idle, its even or odd bits
    function automatic logic [31:0] idle_bits(input int w, input int s);
        real         level;
        logic [31:0] bits;
        level = residual_mv(w, s, s == 1 ? trim_odd[7*w +: 7] : trim_even[7*w +: 7]);
        bits  = '0;
        if (level > 2.0)  return (s == 1) ? 32'haaaa_aaaa : 32'h5555_5555;
        if (level < -2.0) return bits;
        for (int j = s; j < 32; j += 2)
            bits[j] = level + DITHER_MV * (j / 2 - 7.5) > 0.0;
        return bits;
    endfunction

    // Bits of the samplers whose code lies outside their eye
    function automatic logic [31:0] closed_bits(input int w);
        logic [31:0] bits;
        bits = '0;
        if ($abs(position_ps(w, 0, deskew[6*w +: 6])) >= EYE_PS / 2.0) bits = bits | 32'h5555_5555;
        if ($abs(position_ps(w, 1, deskew[6*w +: 6])) >= EYE_PS / 2.0) bits = bits | 32'haaaa_aaaa;
        return bits;
    endfunction

    // Decisions and eyes are kept until a wire's codes change
    logic [19:0] cached_key    [0:WIRES-1];
    logic [31:0] cached_idle   [0:WIRES-1];
    logic [31:0] cached_closed [0:WIRES-1];

    initial for (int w = 0; w < WIRES; w++) cached_key[w] = 'x;

    function automatic void refresh(input int w);
        logic [19:0] key;
        key = {deskew[6*w +: 6], trim_even[7*w +: 7], trim_odd[7*w +: 7]};
        if (key === cached_key[w]) return;
        cached_idle[w]   = idle_bits(w, 0) | idle_bits(w, 1);
        cached_closed[w] = closed_bits(w);
        cached_key[w]    = key;
    endfunction

    // ------------------------------------------------------------------------
    // Receive words
    // ------------------------------------------------------------------------
    // Each wire takes 32 bits from two sent words at its own rotation and
    // word delay. A stopped forwarded clock leaves rx_valid low.
    int last_count = -1, still = 0;

    assign fifo_overflow  = '0;
    assign fifo_underflow = '0;

    always @(posedge far_clock) begin
        int          index, available;
        logic [63:0] pair, idle_mask;
        logic [31:0] data_word;

        still      = (sent_count == last_count) ? still + 1 : 0;
        last_count = sent_count;
        available  = sent_count;
        for (int w = 0; w < WIRES; w++) begin
            index = available - LATENCY - word_delay[w] - 2;
            if (index < 0 || still > 1) begin
                rx_word[32*w +: 32] <= '0;
                rx_valid[w]         <= 1'b0;
                rx_idle[w]          <= 1'b1;
                rx_marker[w]        <= 1'b0;
            end else begin
                pair      = {sent[w][(index + 1) % DEPTH], sent[w][index % DEPTH]} >> rotation[w];
                idle_mask = {{32{sent_idle[w][(index + 1) % DEPTH]}}, {32{sent_idle[w][index % DEPTH]}}} >> rotation[w];
                refresh(w);

                // Outside the eye a few bits of every word err, so every code
                // there is errored
                data_word = pair[31:0] ^ (cached_closed[w] & (32'h0410_8021 << (index % 7)));
                rx_word[32*w +: 32] <= (data_word & ~idle_mask[31:0]) | (cached_idle[w] & idle_mask[31:0]);
                rx_valid[w]         <= 1'b1;
                rx_idle[w]          <= &idle_mask[31:0];
                rx_marker[w]        <= sent_marker[w][index % DEPTH]
                                    || (rotation[w] != 0 && sent_marker[w][(index + 1) % DEPTH]);
            end
        end
    end

endmodule

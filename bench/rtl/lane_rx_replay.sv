// ---------------------------------------------------------------------------
// lane_rx_replay.sv    receive logic driven from a file of events
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module lane_rx_replay;

    localparam int TAIL = 1000;

    // Inputs start low, so the first event raising one is an edge. A reset
    // raised at time zero can come before the resets wait for it.
    logic [15:0] data        = '0;
    logic        write_clock = 0, clk250 = 0, clk125 = 0, reset = 0;
    logic        locked, errored, overflow, underflow, enough;

    lane_rx_logic receive (
        .data        (data),
        .write_clock (write_clock),
        .clk250      (clk250),
        .clk125      (clk125),
        .reset       (reset),
        .locked      (locked),
        .errored     (errored),
        .overflow    (overflow),
        .underflow   (underflow),
        .enough      (enough)
    );

    // ------------------------------------------------------------------------
    // Fields
    // ------------------------------------------------------------------------
    // Whole tokens are checked digit by digit, since $sscanf would stop
    // quietly at a bad character or keep only the low bits of a long value.
    // A token that is no number gives -1.
    function automatic longint parsed(input string text, input int base, input int longest);
        longint value;
        byte    digit;
        bit     good;
        value = 0;
        good  = text.len() >= 1 && text.len() <= longest;
        for (int i = 0; i < text.len(); i++) begin
            digit = text[i];
            if (digit >= "0" && digit <= "9")                    value = value * base + (digit - "0");
            else if (base == 16 && digit >= "a" && digit <= "f") value = value * base + (digit - "a" + 10);
            else if (base == 16 && digit >= "A" && digit <= "F") value = value * base + (digit - "A" + 10);
            else good = 0;
        end
        return good ? value : -1;
    endfunction

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------
    // Events that share a time are applied in file order before the logic
    // reacts to any of them. $fatal ends vvp with exit status 1, but the
    // checker's final block still prints, so a caller must test the status.
    initial begin : replay
        string  path, line, stamp, name, text, rest;
        int     file, number, events;
        longint time_ps, last, value;

        if (!$value$plusargs("events=%s", path)) $fatal(1, "lane_rx_replay needs +events=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %0s", path);

        number = 0;
        events = 0;
        last   = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            time_ps = -1;
            value   = -1;
            if ($sscanf(line, "%s %s %s %s", stamp, name, text, rest) == 3) begin
                time_ps = parsed(stamp, 10, 15);
                value   = parsed(text, 16, 4);
            end
            if (time_ps < 0 || value < 0)
                $fatal(1, "%0s line %0d: expected TIME_PS NAME VALUE, got %0s", path, number, line);
            if (time_ps < last)
                $fatal(1, "%0s line %0d: time %0d ps is before %0d ps", path, number, time_ps, last);
            if (name != "data" && value > 1)
                $fatal(1, "%0s line %0d: %0s takes 0 or 1, got %0h", path, number, name, value);

            if (time_ps > last) #(time_ps - last);
            last = time_ps;
            // Icarus 13 fails at run time on a case statement over a string
            if      (name == "data")   data        = value[15:0];
            else if (name == "wck250") write_clock = value[0];
            else if (name == "ck250")  clk250      = value[0];
            else if (name == "ck125")  clk125      = value[0];
            else if (name == "reset")  reset       = value[0];
            else $fatal(1, "%0s line %0d: unknown name %0s", path, number, name);
            events++;
        end
        $fclose(file);
        if (events == 0) $fatal(1, "%0s holds no events", path);

        #TAIL $display("fifo overflow=%0d underflow=%0d", overflow, underflow);
        $finish;
    end

endmodule

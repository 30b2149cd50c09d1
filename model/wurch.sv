`timescale 1s / 1fs

// A STEP of 20 ps keeps one point of the SFDR sweep (1,028 clocks) near 10 s in Icarus.
// PARAMETERS is untyped, because Icarus cannot override a string parameter from a named one.
module wurch #(
    parameter real STEP = 20e-12,
    parameter PARAMETERS = ""
) (
    input real avdd,
    input real avss,
    input logic pd,
    input real in,
    input real vcm,
    input real ibias,
    input logic clk,
    output real out
);
    localparam int MAX_POINTS = 64;
    localparam real POWER_GOOD = 2.7;

    string corner;
    real avdd_fitted, c_hold, r_source, k_sample, k_cancel, copy_gain, copy_delay, copy_level, t_wake;
    int points;
    real grid [0:MAX_POINTS+1], ron [0:MAX_POINTS+1], t_off [0:MAX_POINTS+1];
    real charge [0:MAX_POINTS+1], leak [0:MAX_POINTS+1], out_table [0:MAX_POINTS+1];
    real tau [0:MAX_POINTS+1];

    real t, v, inb, in_last, inb_last, in_fall, in_sample, in_sample_last;
    real v_held, in_held, inb_held, leak_held, t_hold, t_fall, share;
    bit on, closing;

    // power-down and wake-up
    // pd is read once a step like in, so ready rises at the first step at least t_wake after the
    // step that saw pd fall, never before.
    bit asleep, ready;
    real t_woken;

    // A negative copy_delay means that the copy leads, so the sampling gate's term is delayed instead.
    real history [$];
    int copy_steps, sample_steps, newest;
    real copy_part, sample_part;

    // parameter table
    string file, line;
    int fd;

    function automatic bit blank(input byte c);
        return c == " " || c == "\t" || c == "\n" || c == 8'd13;
    endfunction

    function automatic bit digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic int fields(input string text);
        int count = 0;
        for (int i = 0; i < text.len(); i++)
            if (!blank(text[i]) && (i == 0 || blank(text[i - 1]))) count++;
        return count;
    endfunction

    function automatic string field(input string text, input int index);
        int first = -1;
        for (int i = 0; i <= text.len(); i++)
            if (i < text.len() && !blank(text[i])) begin
                if (first < 0) first = i;
            end else if (first >= 0) begin
                if (index == 0) return text.substr(first, i - 1);
                index--;
                first = -1;
            end
        return "";
    endfunction

    // decimal number with optional sign, fraction and exponent, so nan and inf are refused
    function automatic bit is_number(input string text);
        int i = 0, mantissa = 0, exponent = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && digit(text[i])) begin i++; mantissa++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && digit(text[i])) begin i++; mantissa++; end
        end
        if (mantissa == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && digit(text[i])) begin i++; exponent++; end
            if (exponent == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic real number(input string text, input string what);
        if (!is_number(text)) $fatal(1, "wurch: %s in %s is '%s', not a number", what, file, text);
        return text.atoreal();
    endfunction

    // next line that is neither blank nor a comment
    task automatic next_line(input string expected);
        string first;
        forever begin
            if (!$fgets(line, fd)) $fatal(1, "wurch: %s ends before %s", file, expected);
            first = field(line, 0);
            if (first.len() > 0 && first[0] != "#") return;
        end
    endtask

    task automatic read_name(input string name, output string value);
        string found;
        next_line(name);
        found = field(line, 0);
        if (found != name) $fatal(1, "wurch: %s has %s where %s is expected", file, found, name);
        if (fields(line) != 2) $fatal(1, "wurch: %s in %s has %0d fields, not a name and a value", name, file, fields(line));
        value = field(line, 1);
    endtask

    task automatic read_number(input string name, output real value);
        string text;
        read_name(name, text);
        value = number(text, name);
    endtask

    task automatic load(input string name);
        string text;
        real count;
        file = name;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "wurch: cannot open parameter table '%s'", file);

        read_name("corner", corner);
        read_number("avdd", avdd_fitted);
        read_number("c_hold", c_hold);
        read_number("r_source", r_source);
        read_number("k_sample", k_sample);
        read_number("k_cancel", k_cancel);
        read_number("copy_gain", copy_gain);
        read_number("copy_delay", copy_delay);
        read_number("copy_level", copy_level);
        read_number("t_wake", t_wake);
        read_number("points", count);
        if (count != $floor(count) || count < 2 || count > MAX_POINTS)
            $fatal(1, "wurch: points in %s is %g, not a whole number from 2 to %0d", file, count, MAX_POINTS);
        points = int'(count);
        if (c_hold <= 0 || r_source < 0 || t_wake < 0)
            $fatal(1, "wurch: %s needs c_hold above 0, and r_source and t_wake not below 0", file);

        for (int row = 1; row <= points; row++) begin
            $sformat(text, "row %0d of %0d", row, points);
            next_line(text);
            if (fields(line) != 6) $fatal(1, "wurch: %s in %s has %0d fields, not 6", text, file, fields(line));
            grid[row] = number(field(line, 0), text);
            ron[row] = number(field(line, 1), text);
            t_off[row] = number(field(line, 2), text);
            charge[row] = number(field(line, 3), text);
            leak[row] = number(field(line, 4), text);
            out_table[row] = number(field(line, 5), text);
            if (row > 1 && grid[row] <= grid[row - 1])
                $fatal(1, "wurch: v of %s in %s does not increase", text, file);
            if (ron[row] < 0 || t_off[row] < 0)
                $fatal(1, "wurch: ron and t_off of %s in %s must not be negative", text, file);
            tau[row] = (r_source + ron[row]) * c_hold;
        end

        while ($fgets(line, fd)) begin
            text = field(line, 0);
            if (text.len() > 0 && text[0] != "#") $fatal(1, "wurch: %s has more rows than points (%0d)", file, points);
        end
        $fclose(fd);

        // Rows 0 and points + 1 are end rows far outside the grid that repeat the end values, so a
        // lookup needs no range check.
        end_row(0, 1, -1e30);
        end_row(points + 1, points, 1e30);
    endtask

    task end_row(input int row, input int copy_of, input real level);
        grid[row] = level;
        ron[row] = ron[copy_of];
        t_off[row] = t_off[copy_of];
        charge[row] = charge[copy_of];
        leak[row] = leak[copy_of];
        out_table[row] = out_table[copy_of];
        tau[row] = tau[copy_of];
    endtask

    // linear in v, end values held outside the grid
    // The row that holds v is kept in plain variables with its ends and slopes, and found again
    // only when v leaves it, because an array index costs Icarus more than the rest of a step.
    // The track step uses the place of v, so a lookup of another value with the gate on is
    // followed by place(v).
    int segment;
    real low, high, tau_low, tau_slope, out_low, out_slope;

    task place(input real x);
        while (segment > 0 && x < grid[segment]) segment--;
        while (segment < points && x >= grid[segment + 1]) segment++;
        low = grid[segment];
        high = grid[segment + 1];
        tau_low = tau[segment];
        tau_slope = (tau[segment + 1] - tau_low) / (high - low);
        out_low = out_table[segment];
        out_slope = (out_table[segment + 1] - out_low) / (high - low);
    endtask

    // any column at x, right after place(x)
    `define WURCH_AT(column, x) \
        (column[segment] + (column[segment + 1] - column[segment]) * ((x) - low) / (high - low))

    // clk is ignored in power-down
    always @(clk)
        if (pd === 1'b0) begin
            if (clk === 1'b1) begin
                on = 1;
                closing = 0;
            end else if (on && !closing) begin
                closing = 1;
                t_fall = $realtime;
                t_hold = -1;
            end
        end

    // held values taken without a pedestal, at start, while unpowered and in power-down
    task rest();
        t = $realtime;
        v = in;
        v_held = in;
        in_sample = in;
        in_held = in;
        inb_held = inb;
        t_hold = t;
        place(v);
        leak_held = `WURCH_AT(leak, v);
    endtask

    // Below the operating range the gate is taken as closed, so v sits on in and out on 0.
    // A hold that lasts into power-up starts from that instant without a pedestal.
    task power_down();
        rest();
        if (clk !== 1'b1) on = 0;
        closing = 0;
        out = 0.0;
    endtask

    // pd high or unknown: gate off whatever clk does, the held value lost and out clamped to avss
    task sleep();
        rest();
        on = 0;
        closing = 0;
        out = avss;
    endtask

    // ready from the time since pd fell
    task watch_pd();
        if (pd !== 1'b0) begin
            asleep = 1;
            ready = 0;
        end else if (asleep) begin
            asleep = 0;
            t_woken = $realtime;
            on = clk === 1'b1;
            closing = 0;
        end
        if (!asleep && !ready) ready = $realtime - t_woken >= t_wake;
    endtask

    // turn-off instant, from in at the falling edge, then the pedestal at that instant
    task turn_off();
        t = $realtime;
        in_last = history[history.size() - 2];
        if (t_hold < 0) begin
            in_fall = in + (in_last - in) * (t - t_fall) / STEP;
            place(in_fall);
            t_hold = t_fall + `WURCH_AT(t_off, in_fall);
            place(v);
        end
        if (t_hold <= t) begin
            share = (t - t_hold) / STEP;
            in_held = in_sample + (in_sample_last - in_sample) * share;
            inb_held = inb + (inb_last - inb) * share;
            v += (in + (in_last - in) * share - v) * (1 - $exp(-(1 - share) * STEP / (tau_low + tau_slope * (v - low))));
            place(v);
            v_held = v + `WURCH_AT(charge, v) / c_hold;
            place(v_held);
            leak_held = `WURCH_AT(leak, v_held);
            on = 0;
            closing = 0;
        end
    endtask

    initial begin
        if (!$value$plusargs("parameters=%s", file)) file = PARAMETERS;
        if (file == "") $fatal(1, "wurch: no parameter table, give +parameters=FILE or PARAMETERS");
        load(file);
        copy_steps = int'($floor((copy_delay > 0 ? copy_delay : 0) / STEP));
        copy_part = (copy_delay > 0 ? copy_delay : 0) / STEP - copy_steps;
        sample_steps = int'($floor((copy_delay < 0 ? -copy_delay : 0) / STEP));
        sample_part = (copy_delay < 0 ? -copy_delay : 0) / STEP - sample_steps;

        // in is set in the active region of each step, and the model reads it after that
        #0;
        repeat ((copy_steps > sample_steps ? copy_steps : sample_steps) + 1) history.push_back(in);
        inb = copy_level - copy_gain * (in - vcm);
        segment = 1;
        rest();

        // A pd that is 0 from the start counts as low for ever, so the model starts ready.
        asleep = pd !== 1'b0;
        ready = !asleep;
        on = clk === 1'b1 && !asleep;
        closing = 0;
        out = avdd < POWER_GOOD ? 0.0 : asleep ? avss : out_low + out_slope * (v - low);

        forever begin
            #(STEP);
            #0;

            // delayed copies of in
            // After the push the queue holds in from the longer delay's whole steps plus one back to
            // now, so in(t - d) lies between entries newest - floor(d / STEP) and the one before.
            history.push_back(in);
            newest = history.size() - 1;
            inb_last = inb;
            inb = copy_level - copy_gain * ((1 - copy_part) * history[newest - copy_steps]
                                            + copy_part * history[newest - copy_steps - 1] - vcm);
            in_sample_last = in_sample;
            in_sample = (1 - sample_part) * history[newest - sample_steps] + sample_part * history[newest - sample_steps - 1];

            watch_pd();
            if (avdd < POWER_GOOD) begin
                power_down();
            end else if (asleep) begin
                sleep();
            end else begin
                if (closing) turn_off();

                if (on) begin
                    v += (in - v) * (1 - $exp(-STEP / (tau_low + tau_slope * (v - low))));
                end else begin
                    v = v_held + k_sample * (in_sample - in_held) + k_cancel * (inb - inb_held)
                        - leak_held * ($realtime - t_hold) / c_hold;
                end

                if (v < low || v >= high) place(v);
                out = out_low + out_slope * (v - low);
            end
            void'(history.pop_front());
        end
    end
endmodule

`timescale 1s / 1fs

module tb_wurch;
    localparam TABLE = "tests/cases/model_parameters.txt";
    localparam real PI = 3.14159265358979323846;
    localparam real TONE = 9.53125e6;
    localparam real END = 2e-6;
    localparam int CHECKS = 6;

    // held step
    localparam real STEP_AT = 5e-9;
    localparam real STEP_FALL = 25.51e-9;
    localparam real FIRST_READ = 27e-9;
    localparam real DROOP_SPAN = 20e-9;

    // held sine
    localparam real SINE_FALL = 49.5e-9;
    localparam real FIT_START = 60e-9;
    localparam int FIT_PERIODS = 8;

    // power-up
    localparam real RAMP = 1e-6;
    localparam real CLOCK_X_UNTIL = 300e-9;
    localparam real CLOCK_Z_UNTIL = 400e-9;

    // wake-up and pd toggling
    // pd changes at step instants, so the checks half a step later see the model's response, and
    // ready is judged against t_wake to within the 1 fs time precision.
    localparam real WAKE_FALL = 310.2e-9;
    localparam real HALF_LSB = 0.39e-3;
    localparam real TIME_GRAIN = 1e-15;

    string table_file = TABLE;

    real avdd_on = 3.3, avss = 0.0, vcm = 0.9, ibias = 10e-6;
    real step_in = 0.6, sine_in = 0.9, power_avdd = 0.0;
    real step_out, sine_out, power_out;
    logic step_clk = 1'b1, sine_clk = 1'b1, power_clk = 1'bx;

    // pd of toggle_dut is a net, so that z reaches the model as a released driver
    real wake_out, awake_out, toggle_out;
    logic clk = 1'b0, wake_pd = 1'b1, toggle_level = 1'b0, toggle_driven = 1'b1;
    wire toggle_pd = toggle_driven ? toggle_level : 1'bz;

    wurch #(.PARAMETERS(TABLE)) step_dut (.avdd(avdd_on), .avss(avss), .pd(1'b0), .in(step_in), .vcm(vcm), .ibias(ibias), .clk(step_clk), .out(step_out));
    wurch #(.PARAMETERS(TABLE)) sine_dut (.avdd(avdd_on), .avss(avss), .pd(1'b0), .in(sine_in), .vcm(vcm), .ibias(ibias), .clk(sine_clk), .out(sine_out));
    wurch #(.PARAMETERS(TABLE)) power_dut (.avdd(power_avdd), .avss(avss), .pd(1'b0), .in(sine_in), .vcm(vcm), .ibias(ibias), .clk(power_clk), .out(power_out));
    wurch #(.PARAMETERS(TABLE)) wake_dut (.avdd(avdd_on), .avss(avss), .pd(wake_pd), .in(sine_in), .vcm(vcm), .ibias(ibias), .clk(clk), .out(wake_out));
    wurch #(.PARAMETERS(TABLE)) awake_dut (.avdd(avdd_on), .avss(avss), .pd(1'b0), .in(sine_in), .vcm(vcm), .ibias(ibias), .clk(clk), .out(awake_out));
    wurch #(.PARAMETERS(TABLE)) toggle_dut (.avdd(avdd_on), .avss(avss), .pd(toggle_pd), .in(sine_in), .vcm(vcm), .ibias(ibias), .clk(clk), .out(toggle_out));

    int failures = 0;

    task automatic verdict(input bit pass, input string text);
        if (pass) $display("PASS %s", text);
        else begin
            $display("FAIL %s", text);
            failures++;
        end
    endtask

    // table values, read apart from the model
    real c_hold, k_sample, k_cancel, copy_gain, copy_delay, t_wake;
    real grid [$], charge [$], leak [$], out_table [$];

    task automatic read_table();
        int fd, found = 0;
        string line, key;
        real value, v, ron, t_off, q, i_leak, out;
        fd = $fopen(table_file, "r");
        if (fd == 0) $fatal(1, "tb_wurch: cannot open %s", table_file);
        while ($fgets(line, fd)) begin
            if ($sscanf(line, "%s", key) != 1 || key[0] == "#") continue;
            if ($sscanf(line, "%f %f %f %f %f %f", v, ron, t_off, q, i_leak, out) == 6) begin
                grid.push_back(v);
                charge.push_back(q);
                leak.push_back(i_leak);
                out_table.push_back(out);
            end else if ($sscanf(line, "%s %f", key, value) == 2) begin
                found++;
                if (key == "c_hold") c_hold = value;
                else if (key == "k_sample") k_sample = value;
                else if (key == "k_cancel") k_cancel = value;
                else if (key == "copy_gain") copy_gain = value;
                else if (key == "copy_delay") copy_delay = value;
                else if (key == "t_wake") t_wake = value;
                else found--;
            end
        end
        $fclose(fd);
        if (grid.size() < 2 || found != 6) $fatal(1, "tb_wurch: %s gives no usable table", table_file);
    endtask

    function automatic int row_of(input real x);
        int row = 0;
        while (row < grid.size() - 2 && x > grid[row + 1]) row++;
        return row;
    endfunction

    function automatic real charge_at(input real x);
        int row = row_of(x);
        return charge[row] + (charge[row + 1] - charge[row]) * (x - grid[row]) / (grid[row + 1] - grid[row]);
    endfunction

    function automatic real leak_at(input real x);
        int row = row_of(x);
        return leak[row] + (leak[row + 1] - leak[row]) * (x - grid[row]) / (grid[row + 1] - grid[row]);
    endfunction

    // least squares of offset, slope, cos and sin over the fit window
    real basis [0:3];
    real normal [0:3][0:3];
    real on_v [0:3], on_in [0:3];

    task automatic accumulate(input real t, input real middle, input real v, input real x);
        basis[0] = 1;
        basis[1] = (t - middle) * 1e6;
        basis[2] = $cos(2 * PI * TONE * t);
        basis[3] = $sin(2 * PI * TONE * t);
        for (int i = 0; i < 4; i++) begin
            for (int j = 0; j < 4; j++) normal[i][j] += basis[i] * basis[j];
            on_v[i] += basis[i] * v;
            on_in[i] += basis[i] * x;
        end
    endtask

    // amplitude of the tone, by elimination on the normal equations
    function automatic real amplitude(input bit of_v);
        real a [0:3][0:4];
        real factor;
        real coefficient [0:3];
        for (int i = 0; i < 4; i++) begin
            for (int j = 0; j < 4; j++) a[i][j] = normal[i][j];
            a[i][4] = of_v ? on_v[i] : on_in[i];
        end
        for (int k = 0; k < 4; k++)
            for (int i = k + 1; i < 4; i++) begin
                factor = a[i][k] / a[k][k];
                for (int j = k; j < 5; j++) a[i][j] -= factor * a[k][j];
            end
        for (int i = 3; i >= 0; i--) begin
            coefficient[i] = a[i][4];
            for (int j = i + 1; j < 4; j++) coefficient[i] -= a[i][j] * coefficient[j];
            coefficient[i] /= a[i][i];
        end
        return $sqrt(coefficient[2] ** 2 + coefficient[3] ** 2);
    endfunction

    function automatic real magnitude(input real x);
        return x < 0 ? -x : x;
    endfunction

    // stimulus, set at every model step
    // Time is copied to a variable first, because Verilator 5.046 reads $realtime as 0 inside a
    // product.
    real now;

    initial begin
        void'($value$plusargs("parameters=%s", table_file));
        fork
            #(STEP_AT) step_in = 1.2;
            #(STEP_FALL) step_clk = 1'b0;
            #(SINE_FALL) sine_clk = 1'b0;
            begin
                #(CLOCK_X_UNTIL) power_clk = 1'bz;
                #(CLOCK_Z_UNTIL - CLOCK_X_UNTIL);
                forever begin
                    #0.5e-9 power_clk = 1'b1;
                    #25e-9 power_clk = 1'b0;
                    #24.5e-9;
                end
            end
            forever begin
                #0.5e-9 clk = 1'b1;
                #25e-9 clk = 1'b0;
                #24.5e-9;
            end
            #(WAKE_FALL) wake_pd = 1'b0;
            #200e-9 toggle_level = 1'b1;
            #300.3e-9 toggle_level = 1'b0;
            #900e-9 toggle_level = 1'bx;
            #1000.7e-9 toggle_level = 1'b0;
            #1200e-9 toggle_driven = 1'b0;
            #1250e-9 begin
                toggle_driven = 1'b1;
                toggle_level = 1'b1;
            end
            #1300.1e-9 toggle_level = 1'b0;
        join_none
        forever begin
            now = $realtime;
            sine_in = 0.9 + 0.4 * $sin(2 * PI * TONE * now);
            power_avdd = now < RAMP ? 3.3 * now / RAMP : 3.3;
            #(sine_dut.STEP);
        end
    end

    // converters on clk, one from the first edge after pd falls and one from t_wake later
    // Each reads out and ready at the edge, as an ADC would take its sample.
    real edge_time;
    int early_taken = 0, early_untrusted = 0, late_taken = 0, late_untrusted = 0, late_off = 0;

    always @(posedge clk) begin
        edge_time = $realtime;
        if (edge_time > WAKE_FALL) begin
            early_taken++;
            if (!wake_dut.ready) early_untrusted++;
        end
        if (edge_time >= WAKE_FALL + t_wake) begin
            late_taken++;
            if (!wake_dut.ready) late_untrusted++;
            if (magnitude(wake_out - awake_out) > HALF_LSB) late_off++;
        end
    end

    // checks, half a step after each model step
    real t, first, first_time = 0, second, second_time = 0, held, expected_held, droop, expected_droop;
    real fit_end, fit_middle, measured_db, expected_db, real_part, imaginary_part;
    real out_low = 1e30, out_high = -1e30, seen_low = 1e30, seen_high = -1e30;
    int steps, bad_steps = 0, dead_steps = 0, range_steps = 0;
    int unclamped_steps = 0, toggle_bad_steps = 0, toggle_unclamped_steps = 0, early_steps = 0, late_steps = 0;
    bit toggle_asleep = 0;
    real toggle_woken = -1e30, age;

    initial begin
        read_table();
        foreach (out_table[row]) begin
            if (out_table[row] < out_low) out_low = out_table[row];
            if (out_table[row] > out_high) out_high = out_table[row];
        end
        fit_end = FIT_START + FIT_PERIODS / TONE;
        fit_middle = (FIT_START + fit_end) / 2;
        steps = int'(END / sine_dut.STEP);

        #0;
        #(sine_dut.STEP / 2);
        for (int step = 0; step < steps; step++) begin
            t = $realtime - sine_dut.STEP / 2;

            if (t >= FIRST_READ && first_time == 0) begin
                first = step_dut.v;
                first_time = t;
            end
            if (t >= FIRST_READ + DROOP_SPAN && second_time == 0) begin
                second = step_dut.v;
                second_time = t;
            end

            if (t >= FIT_START && t <= fit_end) accumulate(t, fit_middle, sine_dut.v, sine_in);

            if (power_out != power_out || power_out > 1e30 || power_out < -1e30) bad_steps++;
            if (power_avdd < 2.7 && power_out != 0.0) dead_steps++;
            if (t >= RAMP) begin
                if (power_out < out_low || power_out > out_high) range_steps++;
                if (power_out < seen_low) seen_low = power_out;
                if (power_out > seen_high) seen_high = power_out;
            end

            if (t < WAKE_FALL && wake_out != avss) unclamped_steps++;

            // ready from pd as the tb sees it, which in Verilator has no x or z
            if (toggle_out != toggle_out || toggle_out > 1e30 || toggle_out < -1e30) toggle_bad_steps++;
            if (toggle_pd !== 1'b0) begin
                toggle_asleep = 1;
                if (toggle_out != avss) toggle_unclamped_steps++;
            end else if (toggle_asleep) begin
                toggle_asleep = 0;
                toggle_woken = t;
            end
            age = t - toggle_woken;
            if (toggle_dut.ready && (toggle_asleep || age < t_wake - TIME_GRAIN)) early_steps++;
            if (!toggle_dut.ready && !toggle_asleep && age >= t_wake + TIME_GRAIN) late_steps++;
            #(sine_dut.STEP);
        end

        // held step, taken back to the clock edge
        droop = (first - second) / (second_time - first_time);
        held = first + droop * (first_time - STEP_FALL);
        expected_held = 1.2 + charge_at(1.2) / c_hold;
        expected_droop = leak_at(expected_held) / c_hold;
        verdict(magnitude(held - expected_held) <= 20e-6 && magnitude(droop / expected_droop - 1) <= 0.01,
            $sformatf("held step 0.6 to 1.2 V: held %.7f V against %.7f V (%.2f uV off, 20 uV allowed), droop %.4f uV/ns against %.4f uV/ns (1%% allowed)",
                held, expected_held, (held - expected_held) * 1e6, droop * 1e-3, expected_droop * 1e-3));

        // held sine
        measured_db = 20 * $log10(amplitude(1) / amplitude(0));
        real_part = k_sample - k_cancel * copy_gain * $cos(2 * PI * TONE * copy_delay);
        imaginary_part = k_cancel * copy_gain * $sin(2 * PI * TONE * copy_delay);
        expected_db = 20 * $log10($sqrt(real_part ** 2 + imaginary_part ** 2));
        verdict(magnitude(measured_db - expected_db) <= 0.5,
            $sformatf("held sine feedthrough at 9.53125 MHz: %.2f dB against %.2f dB from the table (0.5 dB allowed)",
                measured_db, expected_db));

        // power-up
        verdict(bad_steps == 0 && dead_steps == 0 && range_steps == 0 && seen_low <= seen_high,
            $sformatf("power-up over 1 us with clk x, z, then toggling: %0d steps, %0d NaN or infinite, %0d not 0 V below 2.7 V, %0d outside %.3f to %.3f V after the ramp (%.3f to %.3f V seen)",
                steps, bad_steps, dead_steps, range_steps, out_low, out_high, seen_low, seen_high));

        // wake-up, sampled after t_wake and sampled too early
        verdict(late_taken > 0 && late_untrusted == 0 && late_off == 0 && unclamped_steps == 0,
            $sformatf("converter waiting t_wake (%.4f us) after pd falls: %0d samples, %0d untrusted, %0d more than half an LSB from a model that never slept, %0d steps before the fall not at avss",
                t_wake * 1e6, late_taken, late_untrusted, late_off, unclamped_steps));
        verdict(early_untrusted > 0 && early_untrusted == early_taken - late_taken,
            $sformatf("converter sampling from the first clk edge after pd falls: %0d of its %0d samples before t_wake flagged as untrusted, all of them needed and at least 1",
                early_untrusted, early_taken - late_taken));

        // pd toggling
        verdict(toggle_bad_steps == 0 && toggle_unclamped_steps == 0 && early_steps == 0 && late_steps == 0,
            $sformatf("pd toggled 0, 1, 0, x, 0, z, 1, 0 with clk running: %0d steps, %0d NaN or infinite, %0d not at avss with pd not 0, ready %0d steps early and %0d late",
                steps, toggle_bad_steps, toggle_unclamped_steps, early_steps, late_steps));

        if (failures > 0) $fatal(1, "tb_wurch: %0d of %0d checks failed", failures, CHECKS);
        $display("tb_wurch: %0d of %0d checks passed", CHECKS, CHECKS);
        $finish;
    end
endmodule

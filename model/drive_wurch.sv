`timescale 1s / 1fs

module drive_wurch;
    localparam real PERIOD = 50e-9;
    localparam real RISE = 0.5e-9;
    localparam real FALL = 25.5e-9;
    localparam real FEEDTHROUGH_FALL = 49.5e-9;
    localparam real FEEDTHROUGH_END = 0.95e-6;
    localparam real RECORD_STEP = 20e-12;

    real avdd = 3.3, avss = 0.0, ibias = 10e-6;
    real in = 0.9, vcm = 0.9, out;
    logic clk = 1'b0;

    string mode, out_file;
    real frequency, amplitude, offset = 0.9;
    int samples, skip = 0, fd;

    wurch dut (.avdd(avdd), .avss(avss), .pd(1'b0), .in(in), .vcm(vcm), .ibias(ibias), .clk(clk), .out(out));

    task automatic required(input string name);
        if (!$test$plusargs(name)) $fatal(1, "drive_wurch: +%s is required", name);
    endtask

    initial begin
        required("out=");
        required("mode=");
        required("frequency=");
        required("amplitude=");
        void'($value$plusargs("out=%s", out_file));
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("vcm=%f", vcm));
        void'($value$plusargs("skip=%d", skip));
        if (mode == "samples") begin
            required("samples=");
            void'($value$plusargs("samples=%d", samples));
            if (samples < 1 || skip < 0) $fatal(1, "drive_wurch: +samples must be positive and +skip not negative");
        end else if (mode != "feedthrough") begin
            $fatal(1, "drive_wurch: +mode=%s is neither feedthrough nor samples", mode);
        end
        if (frequency <= 0 || amplitude < 0) $fatal(1, "drive_wurch: +frequency must be positive and +amplitude not negative");

        fd = $fopen(out_file, "w");
        if (fd == 0) $fatal(1, "drive_wurch: cannot write %s", out_file);

        // source, set at every model step before the model reads it
        fork
            forever begin
                in = offset + amplitude * $sin(2 * 3.14159265358979323846 * frequency * $realtime);
                #(dut.STEP);
            end
        join_none

        // held samples 0.5 ns before each rising edge
        if (mode == "samples") begin
            $fdisplay(fd, "t out v");
            fork
                forever begin
                    #(RISE) clk = 1'b1;
                    #(FALL - RISE) clk = 1'b0;
                    #(PERIOD - FALL);
                end
                for (int edge_count = 0; edge_count < skip + samples; edge_count++) begin
                    if (edge_count >= skip) $fstrobe(fd, "%.12e %.15e %.15e", $realtime, out, dut.v);
                    #(PERIOD);
                end
            join_any
        end

        // one track phase, then hold to the end with every net recorded
        else begin
            $fdisplay(fd, "t in v out inb");
            clk = 1'b1;
            fork
                #(FEEDTHROUGH_FALL) clk = 1'b0;
            join_none
            for (int point = 0; point <= $rtoi(FEEDTHROUGH_END / RECORD_STEP + 0.5); point++) begin
                $fstrobe(fd, "%.12e %.15e %.15e %.15e %.15e", $realtime, in, dut.v, out, dut.inb);
                #(RECORD_STEP);
            end
        end

        $fclose(fd);
        $finish;
    end
endmodule

`timescale 1ns/1ps

// Model testbenches: a sampled tone for the spectrum, and the settle bench's step

module model_sndr_tb;

    real  vdd;
    real  vss = 0.0;
    real  vin;
    real  noisy_hold;
    real  clean_hold;
    logic trk = 1'b0;
    logic clk = 1'b0;
    logic en = 1'b0;
    logic start = 1'b0;
    logic noisy_ready;
    logic clean_ready;

    string path;
    int    count;
    int    tone_bin;
    int    fd;

    localparam real Pi        = 3.14159265358979;
    localparam real Amplitude = 0.7;

    buttrack_model #(.NOISE(1), .SEED(1)) noisy (
        .vdd(vdd), .vss(vss), .vin(vin), .vhold(noisy_hold),
        .trk(trk), .clk(clk), .en(en), .start(start), .ready(noisy_ready)
    );

    buttrack_model #(.NOISE(0)) clean (
        .vdd(vdd), .vss(vss), .vin(vin), .vhold(clean_hold),
        .trk(trk), .clk(clk), .en(en), .start(start), .ready(clean_ready)
    );

    // 2 MHz trim clock, 1 MS/s track and hold
    always #250 clk = ~clk;

    initial begin
        #500;
        forever begin
            trk = 1'b1;
            #500 trk = 1'b0;
            #500;
        end
    end

    // tone at tone_bin cycles in count samples, 489.26 kHz for 501 in 1024
    always #1 vin = vdd / 2.0 + Amplitude * $sin(2.0 * Pi * tone_bin / count * $realtime / 1000.0);

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "model_sndr_tb: no +vdd given");
        if (!$value$plusargs("samples=%s", path) || !$value$plusargs("count=%d", count)
                || !$value$plusargs("tone_bin=%d", tone_bin))
            $fatal(1, "model_sndr_tb: needs +samples=FILE, +count=N and +tone_bin=K");
        vin = vdd / 2.0;

        #1000 en = 1'b1;
        wait (noisy_ready && clean_ready);
        repeat (4) @(posedge trk);

        // each held value is read 1 ns before the next track, as the ADC sees it last
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "model_sndr_tb: can't write %s", path);
        $fdisplay(fd, "# fs_hz=1000000 tone_bin=%0d n=%0d", tone_bin, count);
        $fdisplay(fd, "index,with_noise_v,without_noise_v");
        for (int i = 0; i < count; i++) begin
            @(negedge trk);
            #499;
            if (noisy.sample || clean.sample)
                $fatal(1, "model_sndr_tb: the switch is closed during hold");
            $fdisplay(fd, "%0d,%.9f,%.9f", i, noisy_hold, clean_hold);
        end
        $fclose(fd);
        $display("trim_code = %0d", noisy.trim);
        $finish;
    end

endmodule

module model_step_tb;

    real  vdd;
    real  vss = 0.0;
    real  vin;
    real  vhold;
    real  direction;
    real  settled;
    real  final_value;
    logic trk = 1'b0;
    logic clk = 1'b0;
    logic en = 1'b0;
    logic start = 1'b0;
    logic ready;

    buttrack_model #(.NOISE(0)) dut (
        .vdd(vdd), .vss(vss), .vin(vin), .vhold(vhold),
        .trk(trk), .clk(clk), .en(en), .start(start), .ready(ready)
    );

    always #250 clk = ~clk;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("edge=%f", direction))
            $fatal(1, "model_step_tb: needs +vdd and +edge");
        vin = vdd / 2.0 - 0.7 * direction;

        #1000 en = 1'b1;
        wait (ready);

        // track from here on, as the settle bench does, then step 1.4 V
        #1000 trk = 1'b1;
        #10000;
        if (!dut.sample)
            $fatal(1, "model_step_tb: the switch is not tracking");
        vin = vdd / 2.0 + 0.7 * direction;
        #250.5 settled = vhold;
        #1749.5 final_value = vhold;
        $display("error_mv = %.6f", (settled - final_value) * 1000.0);
        $finish;
    end

endmodule

module model_transfer_tb;

    real  vdd;
    real  vss = 0.0;
    real  vin;
    real  vhold;
    logic trk = 1'b0;
    logic clk = 1'b0;
    logic en = 1'b0;
    logic start = 1'b0;
    logic ready;

    string path;
    int    levels;
    int    fd;

    buttrack_model #(.NOISE(0)) dut (
        .vdd(vdd), .vss(vss), .vin(vin), .vhold(vhold),
        .trk(trk), .clk(clk), .en(en), .start(start), .ready(ready)
    );

    always #250 clk = ~clk;

    initial begin
        #500;
        forever begin
            trk = 1'b1;
            #500 trk = 1'b0;
            #500;
        end
    end

    // One input level a sample over the whole range, held value read at the end of hold
    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("samples=%s", path)
                || !$value$plusargs("levels=%d", levels) || levels < 2)
            $fatal(1, "model_transfer_tb: needs +vdd, +samples=FILE and +levels=N");
        vin = 0.1;

        #1000 en = 1'b1;
        wait (ready);
        repeat (4) @(posedge trk);

        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "model_transfer_tb: can't write %s", path);
        $fdisplay(fd, "vin_v,error_mv");
        for (int i = 0; i < levels; i++) begin
            vin = 0.1 + (vdd - 0.2) * i / (levels - 1);
            @(negedge trk);
            #499;
            $fdisplay(fd, "%.6f,%.6f", vin, (vhold - vin) * 1000.0);
            @(posedge trk);
        end
        $fclose(fd);
        $finish;
    end

endmodule

module model_trim_sweep_tb;

    real  vdd;
    real  vss = 0.0;
    real  vin;
    real  vhold;
    real  first_mv;
    real  last_mv;
    real  step_mv;
    real  offset_mv;
    logic trk = 1'b0;
    logic clk = 1'b0;
    logic en = 1'b0;
    logic start = 1'b0;
    logic ready;

    string path;
    int    fd;
    int    cases;

    buttrack_model #(.NOISE(0)) dut (
        .vdd(vdd), .vss(vss), .vin(vin), .vhold(vhold),
        .trk(trk), .clk(clk), .en(en), .start(start), .ready(ready)
    );

    always #250 clk = ~clk;

    // A search for every offset, each started by a start pulse, trimmed offset from the code
    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("samples=%s", path)
                || !$value$plusargs("first_mv=%f", first_mv) || !$value$plusargs("last_mv=%f", last_mv)
                || !$value$plusargs("step_mv=%f", step_mv) || step_mv <= 0.0)
            $fatal(1, "model_trim_sweep_tb: needs +vdd, +samples, +first_mv, +last_mv and +step_mv");
        vin = vdd / 2.0;

        #1000 en = 1'b1;
        wait (ready);

        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "model_trim_sweep_tb: can't write %s", path);
        $fdisplay(fd, "untrimmed_mv,code,trimmed_mv");
        cases = $rtoi((last_mv - first_mv) / step_mv + 1.5);
        for (int i = 0; i < cases; i++) begin
            offset_mv = first_mv + i * step_mv;
            dut.untrimmed_mv = offset_mv;
            #100 start = 1'b1;
            #100 start = 1'b0;
            wait (!ready);
            wait (ready);
            $fdisplay(fd, "%.4f,%0d,%.4f", offset_mv, dut.trim,
                      offset_mv + (real'(dut.trim) - 32.0) * dut.trim_step_mv);
        end
        $fclose(fd);
        $finish;
    end

endmodule

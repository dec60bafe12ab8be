`timescale 1ns/1ps

// Self-checking testbench of the trim logic inside the buttrack real-number model
module trim_sar_tb;

    // The search may decide either way on a trial offset this close to zero.
    localparam real DeadZoneMv = 0.2;

    // trk runs at 1 MS/s, and its edges sit 137 ns off the clk grid, so that they
    // never coincide with a change of ready.
    localparam real TrackPeriodNs = 1000.0;
    localparam real TrackHighNs   = 400.0;
    localparam real TrackPhaseNs  = 137.0;

    // First held value against vin, which covers the 3 mV pedestal, the offset and
    // the noise draw but not a value that was never tracked
    localparam real HeldToleranceV = 0.010;

    localparam int  ReadySyncCycles = 2;
    localparam int  SearchCycles    = 192 + 6 * (8 + 40) + 4;
    localparam int  CompareCycles   = 40;

    real  vdd = 1.8;
    real  vss = 0.0;
    real  vin = 1.2;
    real  vhold;
    logic trk   = 1'b0;
    logic clk   = 1'b0;
    logic en    = 1'b0;
    logic start = 1'b0;
    logic ready;

    buttrack_model dut (
        .vdd   (vdd),
        .vss   (vss),
        .vin   (vin),
        .vhold (vhold),
        .trk   (trk),
        .clk   (clk),
        .en    (en),
        .start (start),
        .ready (ready)
    );

    // Clock
    real clk_half_ns = 250.0;

    always #(clk_half_ns) clk = ~clk;

    // Track and hold
    typedef enum {TRACK_LOW, TRACK_RUN, TRACK_HIGH} track_mode_t;
    track_mode_t track_mode = TRACK_LOW;

    initial begin
        #(TrackPhaseNs);
        forever begin
            trk = (track_mode != TRACK_LOW);
            #(TrackHighNs);
            trk = (track_mode == TRACK_HIGH);
            #(TrackPeriodNs - TrackHighNs);
        end
    end

    // Results
    int    checks   = 0;
    int    failures = 0;
    string case_name = "setup";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    // Monitors, cleared at the start of each case
    int  searches;
    int  sample_rises;
    int  sample_without_ready;
    int  ready_in_search;
    int  late_sample;
    int  skipped_track;
    int  cut_sample;
    int  compare_length_wrong;
    real ready_rise_ns;
    real trk_rise_ns = -1.0;
    real sample_rise_ns;
    real compare_start_ns;

    always @(posedge ready)
        ready_rise_ns = $realtime;

    // The first decision of every search tries code 32.
    always @(negedge dut.fb) begin
        if (dut.cal === 1'b1) begin
            compare_start_ns = $realtime;
            if (dut.trim === 6'd32)
                searches++;
            if (ready !== 1'b0)
                ready_in_search++;
        end
    end

    always @(posedge dut.fb) begin
        if (dut.cal === 1'b1 && en && dut.bias_ok
                && $realtime - compare_start_ns > 0.0
                && ($realtime - compare_start_ns - CompareCycles * 2.0 * clk_half_ns > 1.0
                    || $realtime - compare_start_ns - CompareCycles * 2.0 * clk_half_ns < -1.0))
            compare_length_wrong++;
    end

    always @(posedge dut.cal) begin
        #1;
        if (ready !== 1'b0)
            ready_in_search++;
    end

    // Zero-delay updates can leave sample and ready apart for one delta cycle, so the
    // check looks 1 ps after each change.
    always @(dut.sample or ready) begin
        #0.001;
        if (dut.sample === 1'b1 && ready !== 1'b1)
            sample_without_ready++;
    end

    // Every sample must begin with a trk pulse that itself began after ready rose.
    always @(posedge dut.sample) begin
        sample_rises++;
        sample_rise_ns = $realtime;
        if ($realtime - trk_rise_ns > 1.0 || ready_rise_ns >= trk_rise_ns)
            late_sample++;
    end

    always @(negedge dut.sample) begin
        #0.001;
        if (trk === 1'b1 && ready === 1'b1)
            cut_sample++;
    end

    // The first trk pulse that begins after ready must take a sample.
    always @(posedge trk) begin
        trk_rise_ns = $realtime;
        #1;
        if (ready === 1'b1 && ready_rise_ns < trk_rise_ns && dut.sample !== 1'b1)
            skipped_track++;
    end

    // A case that hangs is a failure, and the cases after it are not run.
    localparam real CaseLimitUs = 4000.0;

    real case_deadline_ns = CaseLimitUs * 1000.0;

    initial begin : watchdog
        forever begin
            #10000;
            if ($realtime > case_deadline_ns) begin
                failures++;
                $display("FAIL %s: timed out after %.0f us, later cases not run", case_name, CaseLimitUs);
                $display("failures = %0d", failures);
                $finish;
            end
        end
    end

    task automatic begin_case(input string name);
        case_name            = name;
        case_deadline_ns     = $realtime + CaseLimitUs * 1000.0;
        searches             = 0;
        sample_rises         = 0;
        sample_without_ready = 0;
        ready_in_search      = 0;
        late_sample          = 0;
        skipped_track        = 0;
        cut_sample           = 0;
        compare_length_wrong = 0;
    endtask

    task automatic end_case();
        check(sample_without_ready == 0,
              $sformatf("sample high while ready low, %0d times", sample_without_ready));
        check(ready_in_search == 0,
              $sformatf("ready high as a search began or a decision started, %0d times", ready_in_search));
        check(late_sample == 0,
              $sformatf("sample rose without a trk pulse that began after ready, %0d times", late_sample));
        check(skipped_track == 0,
              $sformatf("trk pulse after ready took no sample, %0d times", skipped_track));
        check(cut_sample == 0,
              $sformatf("sample opened while trk and ready were high, %0d times", cut_sample));
        check(compare_length_wrong == 0,
              $sformatf("compare phase not %0d cycles long, %0d times", CompareCycles, compare_length_wrong));
        $display("case %s: %0d searches, %0d samples", case_name, searches, sample_rises);
    endtask

    // Helpers
    task automatic wait_level(input logic level, input real timeout_us, output bit seen);
        real deadline_ns;
        deadline_ns = $realtime + timeout_us * 1000.0;
        while (ready !== level && $realtime < deadline_ns)
            #50;
        seen = (ready === level);
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // A short start pulse placed well inside a clk period
    task automatic start_pulse(input real width_ns);
        @(posedge clk);
        #(0.3 * clk_half_ns);
        start = 1'b1;
        #(width_ns);
        start = 1'b0;
    endtask

    function automatic real search_us();
        return (ReadySyncCycles + SearchCycles + 2) * 2.0 * clk_half_ns / 1000.0 + 50.0;
    endfunction

    // ready rises on the 486th rising clk edge after bias_ok, and the first of those
    // edges comes up to a cycle after it. Polling adds up to 50 ns.
    function automatic bit ready_cycles_ok(input real cycles);
        return cycles > ReadySyncCycles + SearchCycles - 1.0
            && cycles < ReadySyncCycles + SearchCycles + 50.0 / (2.0 * clk_half_ns) + 0.001;
    endfunction

    task automatic power_cycle();
        en = 1'b0;
        #5000;
        en = 1'b1;
    endtask

    // Trimmed offset at mid-supply from the model's own rule
    function automatic real trimmed_mv();
        return dut.untrimmed_mv + (real'(dut.trim) - 32.0) * dut.trim_step_mv;
    endfunction

    // The search lands within half a step of the null, or on an end code when the
    // null lies more than half a step beyond it.
    task automatic check_code();
        real untrimmed;
        real step;
        real null_code;
        real residual;
        real bound;
        untrimmed = dut.untrimmed_mv;
        step      = dut.trim_step_mv;
        null_code = 32.0 - untrimmed / step;
        residual  = trimmed_mv();
        bound     = 0.5 * step + DeadZoneMv;
        $display("case %s: untrimmed %.3f mV, null at code %.2f, code %0d, trimmed %.3f mV (%.2f steps)",
                 case_name, untrimmed, null_code, dut.trim, residual, residual / step);
        if (null_code > 63.0 + bound / step)
            check(dut.trim === 6'd63, $sformatf("code %0d, expected the end code 63", dut.trim));
        else if (null_code < -bound / step)
            check(dut.trim === 6'd0, $sformatf("code %0d, expected the end code 0", dut.trim));
        else
            check(residual <= bound && residual >= -bound,
                  $sformatf("code %0d leaves %.3f mV, more than half a step from the null", dut.trim, residual));
    endtask

    // A search from DONE, started by a pulse of the given width
    task automatic begin_search(input real width_ns, output bit seen);
        start_pulse(width_ns);
        wait_level(1'b0, 10.0 * 2.0 * clk_half_ns / 1000.0, seen);
        check(seen, "ready did not fall after start");
    endtask

    task automatic repeat_search(input real width_ns);
        bit seen;
        begin_search(width_ns, seen);
        if (seen) begin
            wait_level(1'b1, search_us(), seen);
            check(seen, "ready did not rise after the search");
        end
    endtask

    task automatic wait_sample(input logic level, input real timeout_ns, output bit seen);
        real deadline_ns;
        deadline_ns = $realtime + timeout_ns;
        while (dut.sample !== level && $realtime < deadline_ns)
            #1;
        seen = (dut.sample === level);
    endtask

    task automatic check_ready_stays(input int cycles);
        int drops;
        drops = 0;
        repeat (cycles) begin
            @(posedge clk);
            if (ready !== 1'b1)
                drops++;
        end
        check(drops == 0, $sformatf("ready low in %0d of the %0d cycles after the search", drops, cycles));
    endtask

    // Cases
    real default_untrimmed_mv;
    real default_startup_us;
    real offsets_mv[$] = '{-30.0, -17.2, -15.9, -11.3, -6.2, -2.45, -0.4, 0.13, 2.7, 7.9, 12.4, 15.8, 16.9, 25.0};

    initial begin : cases
        bit  seen;
        real bias_rise_ns;
        real cycles;
        int  rises_before;

        #1;
        default_untrimmed_mv = dut.untrimmed_mv;
        default_startup_us   = dut.startup_us;

        // Power-up at 2 MHz
        begin_case("power_up_2mhz");
        #999;
        en = 1'b1;
        wait (dut.bias_ok === 1'b1);
        bias_rise_ns = $realtime;
        wait_level(1'b1, search_us(), seen);
        check(seen, "no ready after power-up");
        cycles = ($realtime - bias_rise_ns) / (2.0 * clk_half_ns);
        check(seen && ready_cycles_ok(cycles),
              $sformatf("ready %.2f cycles after bias_ok, expected on clk edge %0d after it",
                        cycles, ReadySyncCycles + SearchCycles));
        check(searches == 1, $sformatf("%0d searches, expected 1", searches));
        check_code();
        check_ready_stays(20);
        end_case();

        // Offsets across and beyond the range
        // These starts span two clk edges, so that the cases test the search alone.
        foreach (offsets_mv[i]) begin
            begin_case($sformatf("offset_%.2fmV", offsets_mv[i]));
            dut.untrimmed_mv = offsets_mv[i];
            repeat_search(1200.0);
            check(searches == 1, $sformatf("%0d searches, expected 1", searches));
            check_code();
            end_case();
        end
        dut.untrimmed_mv = default_untrimmed_mv;

        // Start pulse that ends before bias_ok rises
        begin_case("start_before_bias_ok");
        en = 1'b0;
        #5000;
        dut.startup_us = 20.0;
        en = 1'b1;
        #3000;
        start = 1'b1;
        #100;
        start = 1'b0;
        check(dut.bias_ok === 1'b0, "bias_ok already high when start ended");
        wait_level(1'b1, search_us() + 20.0, seen);
        check(seen, "no ready after a start that ended before bias_ok");
        check(searches == 1, $sformatf("%0d searches, expected 1", searches));
        check_ready_stays(20);
        end_case();
        dut.startup_us = default_startup_us;

        // Start during the hold-off
        begin_case("start_in_holdoff");
        power_cycle();
        wait (dut.bias_ok === 1'b1);
        wait_cycles(20);
        start_pulse(100.0);
        wait_level(1'b1, search_us(), seen);
        check(seen, "no ready after a start in the hold-off");
        check(searches == 1, $sformatf("%0d searches, expected 1", searches));
        check_ready_stays(20);
        end_case();

        // Start tied high
        begin_case("start_tied_high");
        en = 1'b0;
        #5000;
        start = 1'b1;
        #1000;
        en = 1'b1;
        wait_level(1'b1, search_us(), seen);
        check(seen, "no ready with start tied high");
        check(searches == 1, $sformatf("%0d searches, expected 1", searches));
        check_ready_stays(100);
        start = 1'b0;
        end_case();

        // 100 ns start between clock edges in DONE
        begin_case("short_start_in_done");
        repeat_search(100.0);
        check(searches == 1, $sformatf("%0d searches, expected 1", searches));
        check_code();
        check_ready_stays(20);
        end_case();

        // 100 ns start between clock edges during a decision
        begin_case("short_start_in_decision");
        begin_search(100.0, seen);
        if (seen) begin
            wait (dut.trim === 6'b111000 || dut.trim === 6'b011000 || dut.trim === 6'b101000
                  || dut.trim === 6'b001000);
            wait (dut.fb === 1'b0);
            wait_cycles(17);
            start_pulse(100.0);
            wait_level(1'b1, 2.0 * search_us(), seen);
            check(seen, "no ready after the repeated search");
            check(searches == 2, $sformatf("%0d searches, expected 2", searches));
            check_code();
            check_ready_stays(20);
        end
        end_case();

        // Longer start during a follow phase
        begin_case("start_during_search");
        begin_search(100.0, seen);
        if (seen) begin
            wait (dut.fb === 1'b0);
            wait (dut.fb === 1'b1);
            wait_cycles(3);
            start_pulse(2000.0);
            wait_level(1'b1, 2.0 * search_us(), seen);
            check(seen, "no ready after the repeated search");
            check(searches == 2, $sformatf("%0d searches, expected 2", searches));
            check_ready_stays(20);
        end
        end_case();

        // bias_ok dips after a search
        // Releasing a forced variable keeps the forced value, so bias_ok is forced back
        // to 1 before the release.
        begin_case("bias_ok_dip");
        force dut.bias_ok = 1'b0;
        #100;
        check(ready === 1'b0, "ready still high 100 ns into the dip");
        check(dut.trim === 6'd32 && dut.cal === 1'b0 && dut.fb === 1'b1,
              $sformatf("outputs not at reset in the dip: trim %0d, cal %b, fb %b", dut.trim, dut.cal, dut.fb));
        #2900;
        force dut.bias_ok = 1'b1;
        release dut.bias_ok;
        wait_level(1'b1, search_us(), seen);
        check(seen, "no ready after the dip");
        check(searches == 1, $sformatf("%0d searches, expected 1", searches));
        check_code();
        check_ready_stays(20);
        end_case();

        // en dropped in the middle of a search
        begin_case("en_low_in_search");
        dut.untrimmed_mv = -6.2;
        begin_search(100.0, seen);
        if (seen) begin
            wait (dut.trim[3] === 1'b1 && dut.fb === 1'b0);
            wait_cycles(10);
        end
        en = 1'b0;
        #100;
        check(ready === 1'b0, "ready high with en low");
        check(dut.trim === 6'd32 && dut.cal === 1'b0 && dut.fb === 1'b1,
              $sformatf("outputs not at reset with en low: trim %0d, cal %b, fb %b", dut.trim, dut.cal, dut.fb));
        #4900;
        en = 1'b1;
        wait_level(1'b1, search_us(), seen);
        check(seen, "no ready after en rose again");
        check(searches == 2, $sformatf("%0d searches, expected the cut one and 1 more", searches));
        check_code();
        check_ready_stays(20);
        end_case();
        dut.untrimmed_mv = default_untrimmed_mv;

        // trk running through power-up
        begin_case("trk_running");
        track_mode = TRACK_RUN;
        power_cycle();
        wait_level(1'b1, search_us(), seen);
        check(seen, "no ready with trk running");
        check(sample_rises == 0, $sformatf("%0d samples before ready", sample_rises));
        wait_sample(1'b1, TrackPeriodNs + 1.0, seen);
        check(seen, "no sample in the first trk period after ready");
        if (seen) begin
            wait (dut.sample === 1'b0);
            #1;
            check(vhold - vin < HeldToleranceV && vhold - vin > -HeldToleranceV,
                  $sformatf("first held value %.2f mV off the input", (vhold - vin) * 1000.0));
        end
        wait_cycles(20);
        end_case();

        // trk held high deadline_ns after ready
        begin_case("trk_high_at_ready");
        track_mode = TRACK_HIGH;
        #(2.0 * TrackPeriodNs);
        power_cycle();
        wait_level(1'b1, search_us(), seen);
        check(seen, "no ready with trk held high");
        #5000;
        check(sample_rises == 0, $sformatf("%0d samples in the trk pulse that began before ready", sample_rises));
        track_mode = TRACK_RUN;
        wait (trk === 1'b0);
        wait (trk === 1'b1);
        #1;
        check(dut.sample === 1'b1, "no sample on the first trk pulse after ready");
        wait (trk === 1'b0);
        #1;
        check(vhold - vin < HeldToleranceV && vhold - vin > -HeldToleranceV,
              $sformatf("first held value %.2f mV off the input", (vhold - vin) * 1000.0));
        end_case();

        // trk held high through a repeated search
        begin_case("trk_high_at_repeat");
        wait (trk === 1'b0);
        track_mode = TRACK_HIGH;
        wait (trk === 1'b1);
        rises_before = sample_rises;
        repeat_search(1200.0);
        #5000;
        check(sample_rises == rises_before + 1,
              $sformatf("%0d samples in the trk pulse that began before ready, expected only the one before the search",
                        sample_rises - rises_before - 1));
        track_mode = TRACK_RUN;
        wait (trk === 1'b0);
        wait (trk === 1'b1);
        #1;
        check(dut.sample === 1'b1, "no sample on the first trk pulse after ready");
        end_case();
        track_mode = TRACK_LOW;

        // Clock at 0.25 MHz
        begin_case("clk_0p25mhz");
        en = 1'b0;
        wait (clk === 1'b0);
        clk_half_ns = 2000.0;
        track_mode  = TRACK_RUN;
        #8000;
        en = 1'b1;
        wait (dut.bias_ok === 1'b1);
        bias_rise_ns = $realtime;
        wait_level(1'b1, search_us(), seen);
        check(seen, "no ready at 0.25 MHz");
        cycles = ($realtime - bias_rise_ns) / (2.0 * clk_half_ns);
        check(seen && ready_cycles_ok(cycles),
              $sformatf("ready %.2f cycles after bias_ok", cycles));
        check(searches == 1, $sformatf("%0d searches, expected 1", searches));
        check_code();
        end_case();

        begin_case("clk_0p25mhz_short_start");
        dut.untrimmed_mv = 9.3;
        repeat_search(100.0);
        check(searches == 1, $sformatf("%0d searches, expected 1", searches));
        check_code();
        check_ready_stays(10);
        end_case();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

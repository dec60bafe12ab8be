`timescale 1ns/1ps

// Real-number model of buttrack for chip simulation, with the trim logic itself inside.
// The follower is a two-pole loop whose integrator slews at the rise and fall rates,
// and its offset is a table over the input plus the trim code's share. The
// switch holds the follower's value plus the pedestal and a noise draw, then droops.
// Every parameter is read at time 0 from the file named by +buttrack_params=FILE,
// which the model bench writes from block simulations at one corner.
module buttrack_model #(
    parameter bit NOISE = 1,
    parameter int SEED  = 1
) (
    input  real  vdd,
    input  real  vss,
    input  real  vin,
    output real  vhold,
    input  logic trk,
    input  logic clk,
    input  logic en,
    input  logic start,
    output logic ready
);

    localparam real StepNs   = 1.0;
    localparam int  MaxTable = 32;
    localparam real Pi       = 3.14159265358979;

    // Parameters
    real startup_us;
    real f0_mhz;
    real q;
    real slew_rise_v_us;
    real slew_fall_v_us;
    real untrimmed_mv;
    real trim_step_mv;
    real nand_threshold_v;
    real noise_mv;
    real ktc_mv;

    // Tables over the input level: offset (mV), pedestal (mV) and droop (mV/us)
    localparam int Offset   = 0;
    localparam int Pedestal = 1;
    localparam int Droop    = 2;

    real table_level[3 * MaxTable];
    real table_value[3 * MaxTable];
    int  table_points[3];

    // Logic and analog nets
    logic       bias_ok;
    logic       cmp;
    logic [5:0] trim;
    logic       cal;
    logic       fb;
    logic       sample;

    real vout;
    real stage;
    real held;
    real next_error;
    real next_stage;

    trim_sar search (
        .clk     (clk),
        .en      (en),
        .bias_ok (bias_ok),
        .start   (start),
        .cmp     (cmp),
        .trk     (trk),
        .trim    (trim),
        .cal     (cal),
        .fb      (fb),
        .ready   (ready),
        .sample  (sample)
    );

    // Parameter file
    // A table's levels must rise, so that lookup can walk it.
    function automatic void add_point(int which, int fields, real level, real value, string line);
        int points;
        points = table_points[which];
        if (fields != 3 || points == MaxTable)
            $fatal(1, "buttrack_model: bad table line '%s'", line);
        if (points > 0 && level <= table_level[which * MaxTable + points - 1])
            $fatal(1, "buttrack_model: table levels must rise, at '%s'", line);
        table_level[which * MaxTable + points] = level;
        table_value[which * MaxTable + points] = value;
        table_points[which] = points + 1;
    endfunction

    function automatic void load(string path);
        int    fd;
        int    fields;
        string line;
        string key;
        real   first;
        real   second;
        int    scalars;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "buttrack_model: can't open parameter file '%s'", path);
        scalars         = 0;
        table_points = '{0, 0, 0};

        while (!$feof(fd)) begin
            if (!$fgets(line, fd))
                continue;
            if (line.len() < 2 || line[0] == "#")
                continue;
            first  = 0.0;
            second = 0.0;
            fields = $sscanf(line, "%s %f %f", key, first, second);
            if (fields < 2)
                $fatal(1, "buttrack_model: unreadable line '%s' in %s", line, path);
            if (key == "startup_us")            begin startup_us       = first; scalars |= 1 << 0; end
            else if (key == "f0_mhz")           begin f0_mhz           = first; scalars |= 1 << 1; end
            else if (key == "q")                begin q                = first; scalars |= 1 << 2; end
            else if (key == "slew_rise_v_us")   begin slew_rise_v_us   = first; scalars |= 1 << 3; end
            else if (key == "slew_fall_v_us")   begin slew_fall_v_us   = first; scalars |= 1 << 4; end
            else if (key == "untrimmed_mv")     begin untrimmed_mv     = first; scalars |= 1 << 5; end
            else if (key == "trim_step_mv")     begin trim_step_mv     = first; scalars |= 1 << 6; end
            else if (key == "nand_threshold_v") begin nand_threshold_v = first; scalars |= 1 << 7; end
            else if (key == "noise_mv")         begin noise_mv         = first; scalars |= 1 << 8; end
            else if (key == "ktc_mv")           begin ktc_mv           = first; scalars |= 1 << 9; end
            else if (key == "offset")           add_point(Offset, fields, first, second, line);
            else if (key == "pedestal")         add_point(Pedestal, fields, first, second, line);
            else if (key == "droop")            add_point(Droop, fields, first, second, line);
            else
                $fatal(1, "buttrack_model: unknown parameter '%s' in %s", key, path);
        end
        $fclose(fd);

        if (scalars != 10'h3ff)
            $fatal(1, "buttrack_model: %s lacks scalar parameters (found mask %h of 3ff)", path, scalars);
        if (table_points[Offset] < 2 || table_points[Pedestal] < 2 || table_points[Droop] < 2)
            $fatal(1, "buttrack_model: %s needs at least two points in every table", path);
        if (f0_mhz <= 0.0 || q <= 0.0 || slew_rise_v_us <= 0.0 || slew_fall_v_us <= 0.0)
            $fatal(1, "buttrack_model: %s has a pole, Q or slew rate that is not positive", path);
    endfunction

    // Piecewise-linear table, held flat beyond its ends
    function automatic real lookup(input int which, input real x);
        int  base;
        int  points;
        real x0;
        real x1;
        base   = which * MaxTable;
        points = table_points[which];
        if (x <= table_level[base])
            return table_value[base];
        for (int i = 1; i < points; i++) begin
            x0 = table_level[base + i - 1];
            x1 = table_level[base + i];
            if (x <= x1)
                return table_value[base + i - 1]
                       + (table_value[base + i] - table_value[base + i - 1]) * (x - x0) / (x1 - x0);
        end
        return table_value[base + points - 1];
    endfunction

    // Offset in mV at an input level
    // The table is the curve at code 32. Its shape is taken relative to mid-supply, so a
    // testbench can move untrimmed_mv alone to try other offsets.
    function automatic real offset_at(input real level);
        real middle;
        middle = (vdd + vss) / 2.0;
        return untrimmed_mv
               + lookup(Offset, level)
               - lookup(Offset, middle)
               + (real'(trim) - 32.0) * trim_step_mv;
    endfunction

    // Seeded Gaussian draw, xorshift32 and Box-Muller
    int unsigned noise_state;

    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 17;
        noise_state ^= noise_state << 5;
        return (real'(noise_state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * Pi * uniform());
    endfunction

    string params_path;

    initial begin
        if (!$value$plusargs("buttrack_params=%s", params_path))
            $fatal(1, "buttrack_model: no +buttrack_params=FILE given");
        load(params_path);
        transition();
        noise_state = (SEED == 0) ? 32'h1 : SEED;
        vout    = 0.0;
        stage   = 0.0;
        held    = 0.0;
        bias_ok = 1'b0;
    end

    // Reference start-up
    int unsigned power_ups = 0;

    always @(posedge en) begin : reference
        int unsigned this_power_up;
        power_ups++;
        this_power_up = power_ups;
        #(startup_us * 1000.0);
        if (en && this_power_up == power_ups)
            bias_ok = 1'b1;
    end

    always @(negedge en)
        bias_ok = 1'b0;

    // Follower: an integrator that slews, then the second pole
    // The first stage and Miller capacitor integrate the input difference at the
    // unity-gain rate wu = w0 Q, clipped at the slew rates, and vout follows the
    // integrator's output with the second pole p2 = w0 / Q. The loop closed on vout then
    // has the natural frequency w0 and the Q of the fit. While the rate is within its
    // limits every step applies the exact transition matrix of the linear loop, found once
    // from its Taylor series, and while it is clipped vout relaxes exactly toward the ramp.
    real step_s;
    real unity_rate;
    real second_pole;
    real relax;
    real phi_ee;
    real phi_eg;
    real phi_ge;
    real phi_gg;
    real target;
    real error;
    real rate;
    real rising_limit;
    real falling_limit;

    task automatic transition();
        real w0;
        real m_ee;
        real m_eg;
        real m_ge;
        real term_ee;
        real term_eg;
        real term_ge;
        real term_gg;
        real next_ee;
        real next_eg;
        real next_ge;
        real next_gg;
        w0          = 2.0 * Pi * f0_mhz * 1.0e6;
        unity_rate  = w0 * q;
        second_pole = w0 / q;
        step_s      = StepNs * 1.0e-9;
        relax       = $exp(-second_pole * step_s);

        // d/dt (e, g) = (-p2 e + p2 g, -wu e), with e = vout - target and g = stage - target
        m_ee = -second_pole * step_s;
        m_eg = second_pole * step_s;
        m_ge = -unity_rate * step_s;
        phi_ee  = 1.0;
        phi_eg  = 0.0;
        phi_ge  = 0.0;
        phi_gg  = 1.0;
        term_ee = 1.0;
        term_eg = 0.0;
        term_ge = 0.0;
        term_gg = 1.0;
        for (int k = 1; k <= 20; k++) begin
            next_ee = (m_ee * term_ee + m_eg * term_ge) / k;
            next_eg = (m_ee * term_eg + m_eg * term_gg) / k;
            next_ge = (m_ge * term_ee) / k;
            next_gg = (m_ge * term_eg) / k;
            term_ee = next_ee;
            term_eg = next_eg;
            term_ge = next_ge;
            term_gg = next_gg;
            phi_ee += term_ee;
            phi_eg += term_eg;
            phi_ge += term_ge;
            phi_gg += term_gg;
        end
        rising_limit  = slew_rise_v_us * 1.0e6;
        falling_limit = -slew_fall_v_us * 1.0e6;
    endtask

    always #(StepNs) begin
        if (!en || !bias_ok)
            target = vss;
        else
            target = cal ? (vdd + vss) / 2.0 : vin;
        if (en && bias_ok)
            target = target + offset_at(target) * 1.0e-3;

        // In cal the DAC moves half a unit across, so that the code which the search
        // truncates to leaves a normal-mode residual within half a step of the null.
        if (en && bias_ok && cal)
            target = target - 0.5 * trim_step_mv * 1.0e-3;

        // In compare the negative input is vmid as well, so the loop is open and the
        // integrator runs at wu times the offset until vout meets a rail.
        if (en && bias_ok && cal && !fb)
            rate = unity_rate * (target - (vdd + vss) / 2.0);
        else
            rate = unity_rate * (target - vout);

        if (rate > rising_limit || rate < falling_limit || (en && bias_ok && cal && !fb)) begin
            if (rate > rising_limit)
                rate = rising_limit;
            if (rate < falling_limit)
                rate = falling_limit;
            vout  = stage + rate * step_s - rate / second_pole
                    + (vout - stage + rate / second_pole) * relax;
            stage = stage + rate * step_s;
        end else begin
            error = vout - target;
            next_error = phi_ee * error + phi_eg * (stage - target);
            next_stage = phi_ge * error + phi_gg * (stage - target);
            vout  = target + next_error;
            stage = target + next_stage;
        end

        // The integrator and vout stop at the rails, so nothing winds up in compare.
        if (stage > vdd)
            stage = vdd;
        if (stage < vss)
            stage = vss;
        if (vout > vdd)
            vout = vdd;
        if (vout < vss)
            vout = vss;

        if (sample)
            held = vout;
        else
            held = held + lookup(Droop, held) * 1.0e-3 * StepNs * 1.0e-3;
    end

    // Switch opening: pedestal and the sampled noise
    // Devices are silent in a transient, so the noise is the rms that .noise gives at
    // vout, with the hold capacitor's kT/C added, drawn once for every opening. The
    // follower's noise reaches well above 1 MHz, so successive samples are independent.
    always @(negedge sample) begin
        held = vout + lookup(Pedestal, vout) * 1.0e-3;
        if (NOISE)
            held = held + $sqrt(noise_mv * noise_mv + ktc_mv * ktc_mv) * 1.0e-3 * gaussian();
    end

    assign vhold = held;

    // Comparator: a nand2 of vout and cal
    assign cmp = !(cal && vout > nand_threshold_v);

endmodule

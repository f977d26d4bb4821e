// Regulator model runs

`timescale 1ns / 1ps

module model_top;
    import model_params::*;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic force_pump = 1'b0;
    real load_current = 0.0;
    real offset_shift_mv = 0.0;

    real vplus, vplus_before, vmid, supply_charge;
    longint events;
    logic dec, cal, cal_done;
    logic [5:0] trim;

    regulator dut (
        .clk(clk),
        .en(en),
        .load_current(load_current),
        .offset_shift_mv(offset_shift_mv),
        .force_pump(force_pump),
        .vplus(vplus),
        .vplus_before(vplus_before),
        .vmid(vmid),
        .supply_charge(supply_charge),
        .events(events),
        .dec(dec),
        .trim(trim),
        .cal(cal),
        .cal_done(cal_done)
    );

    real half_ns = 125.0;
    bit running = 1'b0;

    initial begin
        wait (running);
        forever begin
            #(half_ns);
            clk = !clk;
        end
    end

    // Window sums, updated just after every CLK edge
    // V+ falls linearly between edges and steps at an edge, so each half
    // period adds a trapezoid from the last level after the edge to the
    // level just before this one.
    logic measuring = 1'b0;
    real area, vmid_area, window_start_ns, charge_start, vplus_low, vplus_high;
    longint events_start;
    real last_level = 0.0;
    real half_area[2];
    real cycle_average = 0.0;
    bit tick_odd = 1'b0;

    always @(clk) begin
        real trapezoid;
        #0.001;
        trapezoid = 0.5 * (last_level + vplus_before) * half_ns * 1.0e-9;
        half_area[tick_odd] = trapezoid;
        tick_odd = !tick_odd;
        cycle_average = (half_area[0] + half_area[1]) / (2.0 * half_ns * 1.0e-9);
        if (measuring) begin
            area += trapezoid;
            vmid_area += vmid * half_ns * 1.0e-9;
            if (vplus_before < vplus_low)
                vplus_low = vplus_before;
            if (vplus > vplus_high)
                vplus_high = vplus;
        end
        last_level = vplus;
    end

    task automatic window_open();
        measuring = 1'b1;
        area = 0.0;
        vmid_area = 0.0;
        window_start_ns = $realtime;
        charge_start = supply_charge;
        events_start = events;
        vplus_low = vplus;
        vplus_high = vplus;
    endtask

    real window_mean, window_vmid, window_ripple, window_supply, window_rate;

    task automatic window_close();
        real span = ($realtime - window_start_ns) * 1.0e-9;
        measuring = 1'b0;
        window_mean = area / span;
        window_vmid = vmid_area / span;
        window_ripple = vplus_high - vplus_low;
        window_supply = (supply_charge - charge_start) / span;
        window_rate = real'(events - events_start) / (span * 1.0e6);
    endtask

    task automatic wait_us(real duration_us);
        #(duration_us * 1000.0);
    endtask

    // EN rises mid-cycle, then the logic calibrates with the pump still
    task automatic enable_and_calibrate(real limit_us);
        realtime start;
        #(0.31e3 - $realtime);
        en = 1'b1;
        start = $realtime;
        while (!cal_done && ($realtime - start) < limit_us * 1000.0)
            @(negedge clk);
        if (!cal_done)
            $fatal(1, "model: CAL_DONE did not rise within %0.1f us", limit_us);
        #0.002;
        $display("progress: calibration done at %0.3f us, code %0d", $realtime / 1000.0, trim);
    endtask

    real vmid_regulated;

    // closed loop at one load: mean V+, ripple, supply current
    task automatic run_regulate();
        real load_ua = 50.0;
        real settle_us = 20.0;
        real window_us = 200.0;
        void'($value$plusargs("load_ua=%f", load_ua));
        void'($value$plusargs("settle_us=%f", settle_us));
        void'($value$plusargs("window_us=%f", window_us));

        dut.preset(vmid_regulated, 2.99);
        enable_and_calibrate(20.0);
        load_current = load_ua * 1.0e-6;
        wait_us(settle_us);
        window_open();
        wait_us(window_us);
        window_close();
        $display("progress: window %0.1f us at %0.1f uA", window_us, load_ua);
        $display("vplus_model_v = %0.6f", window_mean);
        $display("ripple_model_mv = %0.3f", 1000.0 * window_ripple);
        $display("vmid_model_v = %0.6f", window_vmid);
        $display("supply_model_ua = %0.4f", 1.0e6 * window_supply);
        $display("events_model_per_us = %0.4f", window_rate);
        if (load_ua > 0.0)
            $display("efficiency_model_pct = %0.3f",
                     100.0 * load_current * window_mean / (vdd * window_supply));
        $display("trim_model_code = %0d", trim);
    endtask

    // open loop, pumping every half-cycle
    task automatic run_open();
        real load_ua = 50.0;
        void'($value$plusargs("load_ua=%f", load_ua));

        dut.preset(2.0 * vdd - 0.18, 4.0 * vdd - 0.96);
        enable_and_calibrate(20.0);
        load_current = load_ua * 1.0e-6;
        force_pump = 1'b1;
        wait_us(50.0);
        window_open();
        wait_us(10.0);
        window_close();
        $display("progress: open loop at %0.1f uA", load_ua);
        $display("vplus_open_model_v = %0.6f", window_mean);
        $display("vmid_open_model_v = %0.6f", vmid);
        $display("supply_open_model_ua = %0.4f", 1.0e6 * window_supply);
    endtask

    // The core bench's case: pumping every half-cycle from given levels,
    // averaged over the last pump periods of the run
    task automatic run_core();
        real load_ua = 51.0;
        real vmid_start = 2.0 * vdd - 0.18;
        real vplus_start = 4.0 * vdd - 0.96;
        int halves = 48;
        int window_halves = 8;
        void'($value$plusargs("load_ua=%f", load_ua));
        void'($value$plusargs("vmid_start=%f", vmid_start));
        void'($value$plusargs("vplus_start=%f", vplus_start));
        void'($value$plusargs("halves=%d", halves));
        void'($value$plusargs("window_halves=%d", window_halves));

        dut.preset(vmid_regulated, 2.99);
        enable_and_calibrate(20.0);
        @(posedge clk);
        #0.01;
        dut.preset(vmid_start, vplus_start);
        load_current = load_ua * 1.0e-6;
        force_pump = 1'b1;
        repeat (halves - window_halves) @(posedge clk);
        #0.01;
        window_open();
        repeat (window_halves) @(posedge clk);
        #0.01;
        window_close();
        $display("progress: %0d pumped half-cycles at %0.1f uA", halves, load_ua);
        $display("core_vplus_model_v = %0.6f", window_mean);
        $display("core_vmid_model_v = %0.6f", window_vmid);
        $display("core_supply_model_ua = %0.4f", 1.0e6 * window_supply);
    endtask

    // load step 0 to 50 uA and back, lowest and highest cycle average
    task automatic run_step();
        real step_ua = 50.0;
        real hold_us = 40.0;
        real lowest, highest;
        void'($value$plusargs("load_ua=%f", step_ua));
        void'($value$plusargs("hold_us=%f", hold_us));

        dut.preset(vmid_regulated, 2.99);
        enable_and_calibrate(20.0);
        wait_us(hold_us);
        $display("progress: step to %0.1f uA at %0.3f us", step_ua, $realtime / 1000.0);
        load_current = step_ua * 1.0e-6;
        lowest = cycle_average;
        repeat (int'(hold_us * 1000.0 / half_ns)) begin
            @(clk);
            #0.01;
            if (cycle_average < lowest)
                lowest = cycle_average;
        end
        $display("progress: step to 0 uA at %0.3f us", $realtime / 1000.0);
        load_current = 0.0;
        highest = cycle_average;
        repeat (int'(hold_us * 1000.0 / half_ns)) begin
            @(clk);
            #0.01;
            if (cycle_average > highest)
                highest = cycle_average;
        end
        $display("step_low_model_v = %0.6f", lowest);
        $display("step_high_model_v = %0.6f", highest);
    endtask

    // Calibrate once at a given offset and return the residual after CAL
    int unsigned draw_state = 12345;

    function automatic real draw_uniform();
        draw_state ^= draw_state << 13;
        draw_state ^= draw_state >> 17;
        draw_state ^= draw_state << 5;
        return (real'(draw_state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real draw_gaussian();
        real first = draw_uniform();
        real second = draw_uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    task automatic calibrate_at(input real offset_mv, output real residual_mv, output bit finished);
        int cycles = 0;
        en = 1'b0;
        offset_shift_mv = offset_mv - comparator_offset_mv;
        repeat (2) @(posedge clk);
        #(0.31e3 - 0.125e3);
        en = 1'b1;
        while (!cal_done && cycles < 60) begin
            @(negedge clk);
            cycles++;
        end
        #0.002;
        finished = cal_done;
        residual_mv = offset_mv + comparator_lsb_mv * (dut.trim_units(trim) - 0.5 + 0.5 * dut.unit_minus[63]);
    endtask

    // draw every finger's weight around 1 with the unit spread
    task automatic draw_units(real sigma_pct);
        for (int k = 0; k < 64; k++) begin
            dut.unit_plus[k] = 1.0 + 0.01 * sigma_pct * draw_gaussian();
            dut.unit_minus[k] = 1.0 + 0.01 * sigma_pct * draw_gaussian();
        end
    endtask

    // smallest step of the drawn DAC over all 63 code steps, in LSB
    function automatic real smallest_code_step();
        real smallest = 1.0e9;
        real below = dut.trim_units(6'd0);
        real above;
        for (int code = 1; code < 64; code++) begin
            above = dut.trim_units(6'(code));
            if (above - below < smallest)
                smallest = above - below;
            below = above;
        end
        return smallest;
    endfunction

    // trim coverage over an offset sweep, then the yield over gaussian draws
    task automatic run_trim();
        real from_mv = -20.0;
        real to_mv = 20.0;
        real step_mv = 0.1;
        real sigma_mv = 2.58;
        real unit_sigma_pct = 0.0;
        real limit_mv = 3.0;
        int draws = 10000;
        int points, passed, inner_failures, monotonic;
        real step, smallest_step;
        real offset, residual, worst, pass_low, pass_high;
        bit finished;
        bit pass[];
        void'($value$plusargs("from_mv=%f", from_mv));
        void'($value$plusargs("to_mv=%f", to_mv));
        void'($value$plusargs("step_mv=%f", step_mv));
        void'($value$plusargs("sigma_mv=%f", sigma_mv));
        void'($value$plusargs("draws=%d", draws));
        void'($value$plusargs("unit_sigma_pct=%f", unit_sigma_pct));

        dut.preset(vmid_regulated, 2.99);
        $display("trim_unit_sigma_model_pct = %0.2f", unit_sigma_pct);
        draw_units(unit_sigma_pct);
        points = $rtoi((to_mv - from_mv) / step_mv + 0.5) + 1;
        pass = new[points];
        passed = 0;
        worst = 0.0;
        pass_low = 1.0e9;
        pass_high = -1.0e9;
        for (int k = 0; k < points; k++) begin
            offset = from_mv + k * step_mv;
            calibrate_at(offset, residual, finished);
            pass[k] = finished && (residual < 0 ? -residual : residual) <= limit_mv;
            if (pass[k]) begin
                passed++;
                if (offset < pass_low) pass_low = offset;
                if (offset > pass_high) pass_high = offset;
                if ((residual < 0 ? -residual : residual) > worst)
                    worst = residual < 0 ? -residual : residual;
            end
            if (k % 50 == 0)
                $display("progress: offset %0.2f mV, code %0d, residual %0.3f mV", offset, trim, residual);
        end

        // failures between the first and the last offset that calibrates
        inner_failures = 0;
        for (int k = 0; k < points; k++) begin
            offset = from_mv + k * step_mv;
            if (!pass[k] && offset > pass_low && offset < pass_high)
                inner_failures++;
        end
        $display("trim_sweep_points_model = %0d", points);
        $display("trim_sweep_failures_model = %0d", points - passed);
        $display("trim_sweep_inner_failures_model = %0d", inner_failures);
        $display("trim_sweep_pass_from_model_mv = %0.2f", pass_low);
        $display("trim_sweep_pass_to_model_mv = %0.2f", pass_high);
        $display("trim_sweep_worst_passing_residual_model_mv = %0.4f", worst);

        passed = 0;
        worst = 0.0;
        monotonic = 0;
        smallest_step = 1.0e9;
        for (int k = 0; k < draws; k++) begin
            offset = sigma_mv * draw_gaussian();
            draw_units(unit_sigma_pct);
            step = smallest_code_step();
            if (step > 0.0)
                monotonic++;
            if (step < smallest_step)
                smallest_step = step;
            calibrate_at(offset, residual, finished);
            if (finished && (residual < 0 ? -residual : residual) <= limit_mv)
                passed++;
            if ((residual < 0 ? -residual : residual) > worst)
                worst = residual < 0 ? -residual : residual;
            if (k % 1000 == 0)
                $display("progress: draw %0d, offset %0.3f mV, code %0d", k, offset, trim);
        end
        $display("trim_draws_model = %0d", draws);
        $display("trim_yield_model_pct = %0.3f", 100.0 * passed / draws);
        $display("trim_draws_worst_residual_model_mv = %0.4f", worst);
        $display("trim_monotonic_model_pct = %0.3f", 100.0 * monotonic / draws);
        $display("trim_smallest_step_model_lsb = %0.3f", smallest_step);
    endtask

    initial begin
        string path;
        string scenario = "regulate";
        int loaded;

        if ($value$plusargs("params=%s", path)) begin
            loaded = load_parameters(path);
            if (loaded < 0)
                $fatal(1, "model: parameter file %s unreadable", path);
            $display("progress: %0d parameters from %s", loaded, path);
        end
        void'($value$plusargs("scenario=%s", scenario));
        half_ns = 0.5e9 / fclk;
        vmid_regulated = 1.94 + (vdd - 1.08) * 4.0 / 3.0;
        $display("progress: scenario %s, VDD %0.3f V", scenario, vdd);
        running = 1'b1;

        case (scenario)
            "regulate": run_regulate();
            "open": run_open();
            "core": run_core();
            "step": run_step();
            "trim": run_trim();
            default: $fatal(1, "model: unknown scenario %s", scenario);
        endcase
        $finish;
    end

endmodule

// Calibration logic testbench in the regulator model

`timescale 1ns / 1ps

module calsar_bench;
    import model_params::*;

    localparam real PERIOD = 250.0;
    localparam int MAX_CYCLES = 40;
    localparam int PHASES = 16;

    logic clk = 1'b0;
    logic en = 1'b0;
    real offset_shift_mv = 0.0;

    real vplus, vplus_before, vmid, supply_charge;
    longint events;
    logic dec, cal, cal_done;
    logic [5:0] trim;

    regulator dut (
        .clk(clk),
        .en(en),
        .load_current(0.0),
        .offset_shift_mv(offset_shift_mv),
        .force_pump(1'b0),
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

    // CLK rises at 125 ns and every period after
    initial begin
        #(PERIOD / 2.0);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    int failures = 0;
    int checks = 0;

    task automatic check(bit condition, string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // Code held and CAL low once CAL_DONE is high
    // The monitor runs on every change of the outputs while EN is high.
    int done_rises = 0;
    logic [5:0] held_code;
    bit holding = 1'b0;

    always @(posedge cal_done) begin
        done_rises++;
        held_code = trim;
        holding = 1'b1;
    end

    always @(trim or cal) begin
        #0.001;
        if (holding && en) begin
            check(trim == held_code, $sformatf("code moved from %0d to %0d after CAL_DONE", held_code, trim));
            check(!cal, "CAL high after CAL_DONE");
        end
    end

    // Largest code whose trip point with CAL high stays below zero input,
    // which the search keeps, limited to the code range
    function automatic int ideal_code(real offset_mv);
        int code;
        code = int'($ceil(32.0 - offset_mv / comparator_lsb_mv)) - 1;
        if (code < 0)
            code = 0;
        if (code > 63)
            code = 63;
        return code;
    endfunction

    // EN low for two periods, then up at the given time within the period
    task automatic restart(real phase_ns);
        en = 1'b0;
        holding = 1'b0;
        #0.001;
        check(trim == 6'b100000 && cal && !cal_done,
              $sformatf("EN low: code %0d, CAL %0b, CAL_DONE %0b", trim, cal, cal_done));
        @(posedge clk);
        @(posedge clk);
        @(posedge clk);
        #(phase_ns);
        done_rises = 0;
        en = 1'b1;
    endtask

    // Wait for CAL_DONE, then check the count, the code and the hold
    task automatic finish_search(real offset_mv, string label);
        int cycles = 0;
        int expected;
        while (!cal_done && cycles <= MAX_CYCLES + 20) begin
            @(negedge clk);
            cycles++;
        end
        #0.002;
        expected = ideal_code(offset_mv);
        check(cal_done, $sformatf("%s: no CAL_DONE after %0d cycles", label, cycles));
        check(cycles <= MAX_CYCLES, $sformatf("%s: search took %0d cycles", label, cycles));
        check(int'(trim) >= expected - 1 && int'(trim) <= expected + 1,
              $sformatf("%s: offset %0.3f mV, code %0d, ideal %0d", label, offset_mv, trim, expected));
        repeat (12) @(negedge clk);
        #0.002;
        check(done_rises == 1, $sformatf("%s: CAL_DONE rose %0d times", label, done_rises));
    endtask

    initial begin
        real offset;
        int points;

        // bench values of the comparator, in LSB
        comparator_offset_mv = 0.0;
        comparator_lsb_mv = 1.0;
        comparator_noise_mv = 0.1;
        dut.preset(2.1, 2.99);

        // EN low from power-up, so reset is taken on the first clock edges
        repeat (3) @(posedge clk);

        // EN rising at every sixteenth of a period, from the CLK rising edge
        $display("progress: EN rising at %0d phases of CLK", PHASES);
        for (int k = 0; k < PHASES; k++) begin
            offset = 3.3;
            offset_shift_mv = offset;
            restart(k * PERIOD / PHASES);
            finish_search(offset, $sformatf("phase %0d/%0d", k, PHASES));
        end

        // EN dropped at every cycle of the search, for a short and a long time
        $display("progress: EN dropped during the search");
        for (int drop = 1; drop <= 20; drop++) begin
            for (int long_drop = 0; long_drop < 2; long_drop++) begin
                offset = -7.6 + 0.7 * drop;
                offset_shift_mv = offset;
                restart(60.0);
                repeat (drop) @(negedge clk);
                #(30.0 + 37.0 * long_drop);
                en = 1'b0;
                #0.001;
                check(trim == 6'b100000 && cal && !cal_done,
                      $sformatf("EN dropped after %0d cycles: code %0d, CAL %0b, CAL_DONE %0b",
                                drop, trim, cal, cal_done));
                #(long_drop ? PERIOD * 3.0 : 20.0);
                done_rises = 0;
                holding = 1'b0;
                en = 1'b1;
                repeat (2) begin
                    @(negedge clk);
                    #0.001;
                    check(trim == 6'b100000, $sformatf("restart after drop at %0d: code %0d before the search",
                                                       drop, trim));
                end
                finish_search(offset, $sformatf("drop at %0d, %s", drop, long_drop ? "long" : "short"));
            end
        end

        // offsets across the trim range and beyond it
        $display("progress: offsets from -40 to +40 mV");
        points = 0;
        for (int step = 0; step <= 320; step++) begin
            real value;
            value = -40.0 + 0.25 * step;
            offset_shift_mv = value;
            restart(60.0);
            finish_search(value, "offset sweep");
            points++;
            if (points % 64 == 0)
                $display("progress: offset %0.2f mV, code %0d", value, trim);
        end

        $display("progress: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

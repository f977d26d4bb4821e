// kawa-boost regulator, real-number model

`timescale 1ns / 1ps

module regulator
    import model_params::*;
(
    input  logic       clk,
    input  logic       en,
    input  real        load_current,
    input  real        offset_shift_mv,
    input  logic       force_pump,
    output real        vplus,
    output real        vplus_before,
    output real        vmid,
    output real        supply_charge,
    output longint     events,
    output logic       dec,
    output logic [5:0] trim,
    output logic       cal,
    output logic       cal_done
);

    // Flying capacitor voltages, bottom plate to top plate
    // With phase high branch A delivers and branch B refills.
    real stage1_a, stage1_b;
    real stage2_a, stage2_b;
    real delivered1, delivered2;
    logic phase;

    real half_period;
    real c1, c2, cm, cp;

    initial begin
        phase = 1'b0;
        dec = 1'b0;
        events = 0;
        supply_charge = 0.0;
        delivered1 = 0.0;
        delivered2 = 0.0;
        random_state = noise_seed;
    end

    // Set the start levels of a run
    // Branch A refilled and branch B delivering, as the clock generator
    // leaves reset with P1 low.
    task automatic preset(real vmid_start, real vplus_start);
        c1 = stage1_fly_f * mim_scale;
        c2 = stage2_fly_f * mim_scale;
        cm = vmid_cap_f * mim_scale;
        cp = vplus_cap_f * mim_scale;
        half_period = 0.5 / fclk;
        vmid = vmid_start;
        vplus = vplus_start;
        vplus_before = vplus_start;
        stage1_a = vdd;
        stage1_b = vmid_start - vdd;
        stage2_a = vmid_start;
        stage2_b = vplus_start - vmid_start;
        delivered1 = 0.0;
        delivered2 = 0.0;
        random_state = noise_seed;
    endtask

    // Share of the remaining charge that a switch moves in half a period
    function automatic real settled(real resistance, real capacitance);
        return 1.0 - $exp(-half_period / (resistance * capacitance));
    endfunction

    function automatic real series(real first, real second);
        return first * second / (first + second);
    endfunction

    // Gaussian samples from a seeded xorshift generator
    int unsigned random_state;

    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return (real'(random_state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real first = uniform();
        real second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // Droop of V+ and the fixed supply currents over half a period
    task automatic droop();
        real divider_current = vplus / (5.0 * divider_unit_ohm);

        vplus -= (load_current + divider_current) * half_period / cp;
        vplus_before = vplus;
        supply_charge += (comparator_ua + clock_idle_ua) * 1.0e-6 * half_period;
    endtask

    // Charge sharing over half a period
    // Each stage redistributes charge as the voltage doubler of chapter 1 of
    // "Two-phase and multi-phase voltage doublers with frequency regulation",
    // cascaded as its chapter 3 doubler. Every capacitor stays on its
    // switches between pump events, so the transfers go on through skipped
    // half-cycles.
    task automatic transfer_step();
        real deliver1, refill1, deliver2, refill2;
        real moved, refilled, draw, shared;

        deliver1 = phase ? stage1_a : stage1_b;
        refill1 = phase ? stage1_b : stage1_a;
        deliver2 = phase ? stage2_a : stage2_b;
        refill2 = phase ? stage2_b : stage2_a;

        // stage 1 delivers into VMID, its driver draws the same charge from VDD
        moved = settled(stage1_switch_ohm, series(c1, cm)) * series(c1, cm) * (deliver1 + vdd - vmid);
        deliver1 -= moved / c1;
        vmid += moved / cm;
        delivered1 += moved;
        supply_charge += moved;

        // stage 1 refills from VDD
        refilled = settled(stage1_switch_ohm, c1) * c1 * (vdd - refill1);
        refill1 += refilled / c1;
        supply_charge += refilled;

        // stage 2 refills from VMID
        refilled = settled(stage2_switch_ohm, series(c2, cm)) * series(c2, cm) * (vmid - refill2);
        refill2 += refilled / c2;

        // stage 2 delivers into V+, its driver draws from VMID
        moved = settled(stage2_switch_ohm, series(c2, cp)) * series(c2, cp) * (deliver2 + vmid - vplus);
        deliver2 -= moved / c2;
        vplus += moved / cp;
        delivered2 += moved;

        // VMID pays stage 2 together with the stage-1 capacitor on it
        draw = refilled + moved;
        shared = settled(stage1_switch_ohm, series(c1, cm)) * draw * c1 / (c1 + cm);
        deliver1 -= shared / c1;
        vmid -= (draw - shared) / cm;
        delivered1 += shared;
        supply_charge += shared;

        if (phase) begin
            stage1_a = deliver1;
            stage1_b = refill1;
            stage2_a = deliver2;
            stage2_b = refill2;
        end else begin
            stage1_b = deliver1;
            stage1_a = refill1;
            stage2_b = deliver2;
            stage2_a = refill2;
        end
    endtask

    // One pump event: the branches swap
    // Reverse charge flows from each stage output into the capacitor that
    // leaves delivery, in proportion to what it delivered. The rising bottom
    // plates and the drivers draw their charge from VDD and VMID.
    task automatic pump_event();
        real backflow;

        backflow = 0.01 * stage1_reverse_pct * delivered1;
        vmid -= backflow / cm;
        if (phase)
            stage1_a += backflow / c1;
        else
            stage1_b += backflow / c1;

        backflow = 0.01 * stage2_reverse_pct * delivered2;
        vplus -= backflow / cp;
        if (phase)
            stage2_a += backflow / c2;
        else
            stage2_b += backflow / c2;

        delivered1 = 0.0;
        delivered2 = 0.0;
        phase = !phase;

        supply_charge += bottom_plate_ratio * c1 * vdd + (clock_charge_pc + driver_vdd_pc) * 1.0e-12;
        vmid -= (bottom_plate_ratio * c2 * vmid + driver_vmid_pc * 1.0e-12) / cm;
        events++;
    endtask

    // trim DAC unit weights
    // Units 0 to 55 form the seven segments of eight, 56 to 62 the binary
    // groups of 4, 2 and 1, and unit 63 is the fixed unit. Each weight is the
    // current of one finger against the mean unit, 1.0 for an ideal DAC.
    real unit_plus[64];
    real unit_minus[64];

    initial
        for (int k = 0; k < 64; k++) begin
            unit_plus[k] = 1.0;
            unit_minus[k] = 1.0;
        end

    function automatic bit unit_set(int unit, logic [5:0] code);
        if (unit < 56)
            return int'(code[5:3]) > unit / 8;
        if (unit < 60)
            return code[2];
        if (unit < 62)
            return code[1];
        return code[0];
    endfunction

    // Half the current difference, minus side less plus side, in units
    // An ideal DAC gives code - 32 + 1/2.
    function automatic real trim_units(logic [5:0] code);
        real difference = 0.0;
        for (int k = 0; k < 63; k++)
            difference += unit_set(k, code) ? unit_minus[k] : -unit_plus[k];
        return 0.5 * difference;
    endfunction

    // comparator, deciding on the CLK rising edge
    // DEC is high, which means pump, while the input difference is below the
    // trip point, and the trip point rises by about one LSB per code. While
    // CAL is high both inputs sit on VREF. Once CAL falls the comparator sees
    // V+ / 5 against VREF, and the fixed unit adds half a code step.
    real trip_mv, input_mv;

    always @(posedge clk) begin
        droop();
        if (cal) begin
            trip_mv = comparator_offset_mv + comparator_lsb_mv * (trim_units(trim) - 0.5);
            input_mv = 0.0;
        end else begin
            trip_mv = tap_offset_mv + tap_lsb_mv * (trim_units(trim) - 0.5 + 0.5 * unit_minus[63]);
            input_mv = 1000.0 * (vplus / 5.0 - vref);
        end
        trip_mv += offset_shift_mv;
        input_mv += comparator_noise_mv * gaussian();
        if (en)
            dec <= (input_mv < trip_mv);
        transfer_step();
    end

    // clock generator, toggling on the CLK falling edge
    // A skipped half-cycle leaves both branches still, so the next pumped
    // one takes the other branch.
    always @(negedge clk) begin
        droop();
        if (!en)
            phase = 1'b0;
        else if ((dec || force_pump) && cal_done)
            pump_event();
        transfer_step();
    end

    // calibration logic, on the inverted clock with EN as its reset
    logic ckl;
    assign ckl = !clk;

    calsar logic_block (
        .clk(ckl),
        .rst_n(en),
        .dec(dec),
        .trim(trim),
        .cal(cal),
        .cal_done(cal_done)
    );

endmodule

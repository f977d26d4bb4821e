// Regulator model parameters

package model_params;

    // corner and system
    real vdd = 1.2;
    real vref = 0.6;
    real fclk = 4.0e6;
    real mim_scale = 1.0;

    // doubler core, nominal MIM values
    real stage1_fly_f = 200.0e-12;
    real stage2_fly_f = 25.0e-12;
    real vmid_cap_f = 200.0e-12;
    real vplus_cap_f = 1000.0e-12;

    // doubler core, fitted
    real stage1_switch_ohm = 500.0;
    real stage2_switch_ohm = 5000.0;
    real stage1_reverse_pct = 1.0;
    real stage2_reverse_pct = 5.0;
    real bottom_plate_ratio = 0.02;

    // divider
    real divider_unit_ohm = 600.0e3;

    // comparator and trim DAC, trip points at code 100000
    // The calibration path is taken between the input pins. The regulation
    // path is taken from V+ / 5 to the VREF source, so it holds the divider's
    // ratio error and the DC shifts of TAP and VREF behind their source
    // resistances.
    real comparator_offset_mv = 0.0;
    real comparator_lsb_mv = 1.0;
    real tap_offset_mv = 0.0;
    real tap_lsb_mv = 1.0;
    real comparator_noise_mv = 0.1;
    real comparator_ua = 2.3;
    int unsigned noise_seed = 1;

    // clock generator and drivers, charge per pump event
    real clock_charge_pc = 0.05;
    real clock_idle_ua = 0.3;
    real driver_vdd_pc = 0.5;
    real driver_vmid_pc = 0.3;

    // Set one parameter by its file name. Returns 0 for an unknown name.
    function automatic bit set_parameter(string name, real value);
        bit known = 1'b1;
        case (name)
            "vdd": vdd = value;
            "vref": vref = value;
            "fclk": fclk = value;
            "mim_scale": mim_scale = value;
            "stage1_switch_ohm": stage1_switch_ohm = value;
            "stage2_switch_ohm": stage2_switch_ohm = value;
            "stage1_reverse_pct": stage1_reverse_pct = value;
            "stage2_reverse_pct": stage2_reverse_pct = value;
            "bottom_plate_ratio": bottom_plate_ratio = value;
            "divider_unit_ohm": divider_unit_ohm = value;
            "comparator_offset_mv": comparator_offset_mv = value;
            "comparator_lsb_mv": comparator_lsb_mv = value;
            "tap_offset_mv": tap_offset_mv = value;
            "tap_lsb_mv": tap_lsb_mv = value;
            "comparator_noise_mv": comparator_noise_mv = value;
            "comparator_ua": comparator_ua = value;
            "clock_charge_pc": clock_charge_pc = value;
            "clock_idle_ua": clock_idle_ua = value;
            "driver_vdd_pc": driver_vdd_pc = value;
            "driver_vmid_pc": driver_vmid_pc = value;
            default: known = 1'b0;
        endcase
        return known;
    endfunction

    // Read "name value" lines. Lines that start with # are skipped.
    function automatic int load_parameters(string path);
        int file;
        int count;
        int loaded = 0;
        string line;
        string name;
        real value;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model: cannot open parameter file %s", path);
            return -1;
        end
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line.getc(0) == "#")
                continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2 || !set_parameter(name, value)) begin
                $display("model: unreadable parameter line: %s", line);
                $fclose(file);
                return -1;
            end
            loaded++;
        end
        $fclose(file);
        return loaded;
    endfunction

endpackage

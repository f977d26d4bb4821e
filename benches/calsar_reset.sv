// Calibration logic reset test

`timescale 1ns / 1ps

module calsar_reset;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       dec = 1'bx;
    logic [5:0] trim;
    logic       cal;
    logic       cal_done;

    integer unknown = 0;
    integer checks = 0;

    calsar dut (.*);

    // Reset held low from time zero with the clock stopped, through the
    // wrapper that the whole-circuit benches co-simulate
    logic       held_clk = 1'b0;
    logic       held_rst_n = 1'b0;
    logic       held_dec = 1'b0;
    logic [5:0] held_trim;
    logic       held_cal;
    logic       held_cal_done;

    calsar_cosim held (
        .clk(held_clk),
        .rst_n(held_rst_n),
        .dec(held_dec),
        .trim(held_trim),
        .cal(held_cal),
        .cal_done(held_cal_done)
    );

    // count unknown output bits
    task automatic check(input string when);
        logic [7:0] outputs;
        integer found;
        outputs = {trim, cal, cal_done};
        found = 0;
        for (int index = 0; index < 8; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                found = found + 1;
        checks = checks + 1;
        if (found != 0) begin
            unknown = unknown + found;
            $display("calsar_reset: unknown output %b %b %b %s", trim, cal, cal_done, when);
        end
    endtask

    // Check the held reset state once the wrapper's delay has passed
    initial begin
        logic [7:0] outputs;
        #5;
        outputs = {held_trim, held_cal, held_cal_done};
        checks = checks + 1;
        for (int index = 0; index < 8; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown = unknown + 1;
        if (outputs !== {6'b100000, 1'b1, 1'b0}) begin
            $display("calsar_reset: reset held from time zero gives %b %b %b",
                     held_trim, held_cal, held_cal_done);
            if (^outputs !== 1'bx)
                unknown = unknown + 1;
        end
    end

    initial begin
        // Assert reset with the clock and decision still unknown
        #10 rst_n = 1'b0;
        #1 check("right after reset is asserted");

        // Start the clock while reset holds, decision still unknown
        clk = 1'b0;
        repeat (3) begin
            #125 clk = 1'b1;
            #125 clk = 1'b0;
            check("while reset holds");
        end

        // Release reset mid-cycle and run to the end of the search
        dec = 1'b0;
        #60 rst_n = 1'b1;
        repeat (40) begin
            #65 clk = 1'b1;
            dec = ~dec;
            #125 clk = 1'b0;
            #60 check("after release");
        end
        if (!cal_done) begin
            $display("calsar_reset: calibration did not end within 40 cycles");
            unknown = unknown + 1;
        end

        // Assert reset again mid-search state and check at once
        #30 rst_n = 1'b0;
        #1 check("after a second reset");
        if (trim !== 6'b100000 || cal !== 1'b1 || cal_done !== 1'b0) begin
            $display("calsar_reset: reset state is %b %b %b", trim, cal, cal_done);
            unknown = unknown + 1;
        end

        $display("calsar_reset: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

// Calibration logic for co-simulation

`timescale 1ns / 1ps

module calsar_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [5:0] trim,
    output logic       cal,
    output logic       cal_done
);

    // Delay the reset by 1 ps. A reset that is low from time zero, with the
    // clock stopped, otherwise gives Icarus no edge, and the outputs stay unknown.
    wire rst_edge;
    assign #0.001 rst_edge = rst_n;

    calsar logic_block (
        .clk(clk),
        .rst_n(rst_edge),
        .dec(dec),
        .trim(trim),
        .cal(cal),
        .cal_done(cal_done)
    );

endmodule

// Offset calibration SAR

`timescale 1ns / 1ps

module calsar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [5:0] trim,
    output logic       cal,
    output logic       cal_done
);

    // Release reset through two flip-flops. Assertion stays asynchronous so
    // that a falling EN stops calibration at once.
    logic sync_first, sync_second;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // Search state
    logic [2:0] bit_index;
    logic       settled;
    logic [1:0] votes;
    logic [1:0] ones;
    logic       done;

    logic last_bits;
    logic final_vote;
    logic clear_bit;

    assign last_bits  = (bit_index < 3'd2);
    assign final_vote = !last_bits || (votes == 2'd2);

    // A decision of 1 means the trip point is above VREF, so the bit goes.
    // The last two bits take a majority of three decisions.
    always_comb begin
        if (last_bits)
            clear_bit = (ones + {1'b0, dec}) >= 2'd2;
        else
            clear_bit = dec;
    end

    always_ff @(posedge clk or negedge sync_second) begin
        if (!sync_second) begin
            trim      <= 6'b100000;
            bit_index <= 3'd5;
            settled   <= 1'b0;
            votes     <= 2'd0;
            ones      <= 2'd0;
            done      <= 1'b0;
        end else if (!done) begin
            if (!settled) begin
                // Let one decision pass after the code moved
                settled <= 1'b1;
            end else if (!final_vote) begin
                votes <= votes + 2'd1;
                ones  <= ones + {1'b0, dec};
            end else begin
                if (clear_bit)
                    trim[bit_index] <= 1'b0;

                votes   <= 2'd0;
                ones    <= 2'd0;
                settled <= 1'b0;

                if (bit_index == 3'd0) begin
                    done <= 1'b1;
                end else begin
                    trim[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
    end

    assign cal      = !done;
    assign cal_done = done;

endmodule

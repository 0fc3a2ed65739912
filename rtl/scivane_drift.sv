// ==============================================================================
// scivane_drift.sv -- drift tracking of the fine array while locked
// ==============================================================================

`timescale 1ns / 1ps

module scivane_drift #(
    parameter int RAIL_RUN     = 4,
    parameter int RAIL_HOLDOFF = 200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       hi,
    input  logic       lo,
    input  logic [3:0] fine,
    output logic       step_up,
    output logic       step_down
);

    logic [2:0] hi_run;
    logic [2:0] lo_run;
    logic [7:0] holdoff;

    // A fine unit switches only once its shaped gate crosses threshold, so a
    // flag must persist over RAIL_RUN compares, and after a step wcomp is
    // ignored for the slew and the loop's settling.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_run    <= '0;
            lo_run    <= '0;
            holdoff   <= '0;
            step_up   <= 1'b0;
            step_down <= 1'b0;
        end else begin
            step_up   <= 1'b0;
            step_down <= 1'b0;

            if (!enable) begin
                hi_run  <= '0;
                lo_run  <= '0;
                holdoff <= '0;
            end else if (holdoff != '0) begin
                holdoff <= holdoff - 1'b1;
                hi_run  <= '0;
                lo_run  <= '0;
            end else begin
                hi_run <= hi ? (hi_run == 3'(RAIL_RUN) ? hi_run : hi_run + 1'b1) : '0;
                lo_run <= lo ? (lo_run == 3'(RAIL_RUN) ? lo_run : lo_run + 1'b1) : '0;

                if (hi && hi_run == 3'(RAIL_RUN - 1) && fine != 4'd0) begin
                    step_down <= 1'b1;
                    holdoff   <= 8'(RAIL_HOLDOFF);
                end else if (lo && lo_run == 3'(RAIL_RUN - 1) && fine != 4'd12) begin
                    step_up <= 1'b1;
                    holdoff <= 8'(RAIL_HOLDOFF);
                end
            end
        end
    end

endmodule

// ==============================================================================
// scivane_drift.sv -- drift tracking of the fine array while locked
// ==============================================================================

`timescale 1ns / 1ps

module scivane_drift #(
    parameter int W            = 28,
    parameter int RAIL_RUN     = 4,
    parameter int RAIL_HOLDOFF = 200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       win_done,
    input  logic [7:0] win_count,
    input  logic       hi,
    input  logic       lo,
    input  logic [3:0] fine,
    output logic       step_up,
    output logic       step_down
);

    logic [2:0] hi_run;
    logic [2:0] lo_run;
    logic [7:0] holdoff;
    logic       want_up;
    logic       want_down;
    logic       match;
    logic       take_up;
    logic       take_down;

    assign match     = win_count >= 8'(W - 1) && win_count <= 8'(W + 1);
    assign take_down = win_done && match && want_down && fine != 4'd0;
    assign take_up   = win_done && match && want_up && !want_down && fine != 4'd12;

    // A fine unit switches only once its shaped gate crosses threshold, so a
    // flag must persist over RAIL_RUN compares, and after a step wcomp is
    // ignored for the slew and the loop's settling.
    //
    // The step waits for the end of the window in which the flag persisted
    // and is dropped unless that window matched. A rail flag from a stopped
    // reference or a slip then never moves a code ahead of the loss of lock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_run    <= '0;
            lo_run    <= '0;
            holdoff   <= '0;
            want_up   <= 1'b0;
            want_down <= 1'b0;
            step_up   <= 1'b0;
            step_down <= 1'b0;
        end else begin
            step_up   <= 1'b0;
            step_down <= 1'b0;

            if (!enable || take_down || take_up) begin
                hi_run    <= '0;
                lo_run    <= '0;
                want_up   <= 1'b0;
                want_down <= 1'b0;
                holdoff   <= (take_down || take_up) ? 8'(RAIL_HOLDOFF) : '0;
                step_down <= take_down;
                step_up   <= take_up;
            end else if (holdoff != '0) begin
                holdoff   <= holdoff - 1'b1;
                hi_run    <= '0;
                lo_run    <= '0;
                want_up   <= 1'b0;
                want_down <= 1'b0;
            end else begin
                hi_run    <= hi ? (hi_run == 3'(RAIL_RUN) ? hi_run : hi_run + 1'b1) : '0;
                lo_run    <= lo ? (lo_run == 3'(RAIL_RUN) ? lo_run : lo_run + 1'b1) : '0;
                want_down <= (want_down && !win_done) || (hi && hi_run >= 3'(RAIL_RUN - 1));
                want_up   <= (want_up && !win_done) || (lo && lo_run >= 3'(RAIL_RUN - 1));
            end
        end
    end

endmodule

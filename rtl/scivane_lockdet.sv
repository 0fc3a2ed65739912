// ==============================================================================
// scivane_lockdet.sv -- acquisition and lock detection from count windows
// ==============================================================================

`timescale 1ns / 1ps

module scivane_lockdet #(
    parameter int W            = 28,
    parameter int RAIL_HOLDOFF = 200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       clear,
    input  logic       win_done,
    input  logic [7:0] win_count,
    input  logic       hi,
    input  logic       lo,
    input  logic [3:0] fine,
    output logic       lock_ok,
    output logic       step_up,
    output logic       step_down
);

    logic       match;
    logic [1:0] run;
    logic [1:0] run_next;
    logic [7:0] holdoff;
    logic       rail;

    assign match    = win_count >= 8'(W - 1) && win_count <= 8'(W + 1);
    assign run_next = !match ? 2'd0 : (run == 2'd2 ? 2'd2 : run + 1'b1);
    assign rail     = hi || lo;

    // Two matched windows decide. A rail flag then moves the fine array one
    // unit toward the centre, and the slow drive and the loop get the
    // hold-off to settle before anything else is decided.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run       <= '0;
            holdoff   <= '0;
            lock_ok   <= 1'b0;
            step_up   <= 1'b0;
            step_down <= 1'b0;
        end else begin
            lock_ok   <= 1'b0;
            step_up   <= 1'b0;
            step_down <= 1'b0;

            if (holdoff != '0)
                holdoff <= holdoff - 1'b1;

            if (clear || !enable) begin
                run <= '0;
                if (clear) holdoff <= '0;
            end else if (win_done) begin
                run <= run_next;
                if (run_next == 2'd2 && holdoff == '0) begin
                    if (!rail) begin
                        lock_ok <= 1'b1;
                    end else if (hi && fine != 4'd0) begin
                        step_down <= 1'b1;
                        holdoff   <= 8'(RAIL_HOLDOFF);
                        run       <= '0;
                    end else if (lo && fine != 4'd12) begin
                        step_up <= 1'b1;
                        holdoff <= 8'(RAIL_HOLDOFF);
                        run     <= '0;
                    end
                end
            end
        end
    end

endmodule

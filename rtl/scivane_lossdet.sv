// ==============================================================================
// scivane_lossdet.sv -- loss of lock from window counts and their running total
// ==============================================================================

`timescale 1ns / 1ps

module scivane_lossdet #(
    parameter int W = 28
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       win_done,
    input  logic [7:0] win_count,
    output logic       loss
);

    logic signed [8:0] error;
    logic signed [8:0] total;
    logic signed [8:0] total_next;
    logic              far;

    assign error      = $signed({1'b0, win_count}) - 9'(W);
    assign total_next = total + error;
    assign far        = error >= 9'sd2 || error <= -9'sd2;

    // A window that misses W by two is already a mismatch, so two mismatched
    // windows in a row need no rule of their own. The total is never
    // restarted while locked, so a lasting error of a few percent that keeps
    // every window within one of W still reaches two.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            total         <= '0;
            loss          <= 1'b0;
        end else if (!enable) begin
            total         <= '0;
            loss          <= 1'b0;
        end else if (win_done) begin
            total         <= total_next;
            loss          <= far || total_next >= 9'sd2 || total_next <= -9'sd2;
        end else begin
            loss <= 1'b0;
        end
    end

endmodule

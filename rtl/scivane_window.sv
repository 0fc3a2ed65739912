// ==============================================================================
// scivane_window.sv -- fb edges counted over windows of reference cycles
// ==============================================================================

`timescale 1ns / 1ps

module scivane_window #(
    parameter int W     = 28,
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             restart,
    input  logic [WIDTH-1:0] fb_count,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] base;
    logic [5:0]       cycle;

    // Windows run back to back, so a sum of window errors is the exact slip
    // of fb against the reference since the first window.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            base  <= '0;
            cycle <= '0;
            done  <= 1'b0;
            count <= '0;
        end else if (restart) begin
            base  <= fb_count;
            cycle <= '0;
            done  <= 1'b0;
        end else if (cycle == 6'(W - 1)) begin
            base  <= fb_count;
            cycle <= '0;
            done  <= 1'b1;
            count <= fb_count - base;
        end else begin
            cycle <= cycle + 1'b1;
            done  <= 1'b0;
        end
    end

endmodule

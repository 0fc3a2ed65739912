// ==============================================================================
// scivane_fbcount.sv -- fb-domain Gray counter, captured in the reference domain
// ==============================================================================

`timescale 1ns / 1ps

module scivane_fbcount #(
    parameter int WIDTH = 8
) (
    input  logic             fb,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary_fb;
    logic [WIDTH-1:0] gray_fb;
    logic [WIDTH-1:0] gray_capture;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] binary_next;

    // ------------------------------------------------------------------------
    // Counter in the fb domain
    // ------------------------------------------------------------------------

    assign binary_next = binary_fb + 1'b1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            binary_fb <= '0;
            gray_fb   <= '0;
        end else begin
            binary_fb <= binary_next;
            gray_fb   <= binary_next ^ (binary_next >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Capture and synchroniser
    // ------------------------------------------------------------------------

    // In lock fb's edges line up with the rising reference edge, so the count
    // is captured on the falling edge, half a period from any fb edge. The
    // rising-edge stage then gives a metastable capture 10 ns to resolve.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) gray_capture <= '0;
        else        gray_capture <= gray_fb;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) gray_sync <= '0;
        else        gray_sync <= gray_capture;
    end

    // ------------------------------------------------------------------------
    // Gray to binary
    // ------------------------------------------------------------------------

    always_comb begin
        for (int i = 0; i < WIDTH; i++)
            count[i] = ^(gray_sync >> i);
    end

endmodule

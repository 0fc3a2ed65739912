// ==============================================================================
// scivane_regs.sv -- register bus, synchronous to the reference
// ==============================================================================

`timescale 1ns / 1ps

module scivane_regs #(
    parameter logic [4:0] N_RESET = 5'd8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    input  logic       lock,
    input  logic       loss_event,
    input  logic       search_fail,
    input  logic       busy,
    input  logic [4:0] band,
    input  logic [3:0] fine,

    output logic [3:0] n_half,
    output logic       n_write,
    output logic       override,
    output logic       restart,
    output logic [4:0] band_override,
    output logic [3:0] fine_override,
    output logic       override_write
);

    localparam logic [2:0] ADDR_N      = 3'd0;
    localparam logic [2:0] ADDR_CTRL   = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_FINE   = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;

    logic [4:0] n_value;
    logic       loss_sticky;
    logic       refused_sticky;
    logic       refused;
    logic       n_legal;
    logic       ctrl_legal;
    logic       status_read;

    // ------------------------------------------------------------------------
    // Write decode
    // ------------------------------------------------------------------------

    assign n_legal    = !reg_wdata[0] && reg_wdata >= 8'd8 && reg_wdata <= 8'd16;
    assign ctrl_legal = reg_wdata <= 8'd3;

    always_comb begin
        refused = 1'b0;
        if (reg_we) begin
            case (reg_addr)
                ADDR_N:    refused = !n_legal;
                ADDR_CTRL: refused = !ctrl_legal;
                ADDR_BAND: refused = !override || reg_wdata > 8'd31;
                ADDR_FINE: refused = !override || reg_wdata > 8'd12;
                default:   refused = 1'b1;
            endcase
        end
    end

    // Every reference cycle with STATUS addressed and no write is a read of
    // it, so the sticky bits clear on the edge that returns them.
    assign status_read = !reg_we && reg_addr == ADDR_STATUS;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_value        <= N_RESET;
            n_write        <= 1'b0;
            override       <= 1'b0;
            restart        <= 1'b0;
            band_override  <= 5'd16;
            fine_override  <= 4'd6;
            override_write <= 1'b0;
            loss_sticky    <= 1'b0;
            refused_sticky <= 1'b0;
        end else begin
            n_write        <= 1'b0;
            restart        <= 1'b0;
            override_write <= 1'b0;

            if (reg_we && !refused) begin
                case (reg_addr)
                    ADDR_N: begin
                        n_value <= reg_wdata[4:0];
                        n_write <= 1'b1;
                    end
                    ADDR_CTRL: begin
                        override <= reg_wdata[0];
                        restart  <= reg_wdata[1];
                    end
                    ADDR_BAND: begin
                        band_override  <= reg_wdata[4:0];
                        override_write <= 1'b1;
                    end
                    ADDR_FINE: begin
                        fine_override  <= reg_wdata[3:0];
                        override_write <= 1'b1;
                    end
                    default: ;
                endcase
            end

            loss_sticky    <= (loss_sticky && !status_read) || loss_event;
            refused_sticky <= (refused_sticky && !status_read) || refused;
        end
    end

    assign n_half = n_value[4:1];

    // ------------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                ADDR_N:      reg_rdata <= {3'b000, n_value};
                ADDR_CTRL:   reg_rdata <= {7'b0, override};
                ADDR_BAND:   reg_rdata <= {3'b000, band};
                ADDR_FINE:   reg_rdata <= {4'b0000, fine};
                ADDR_STATUS: reg_rdata <= {3'b000, busy, refused_sticky, search_fail,
                                           loss_sticky, lock};
                default:     reg_rdata <= '0;
            endcase
        end
    end

endmodule

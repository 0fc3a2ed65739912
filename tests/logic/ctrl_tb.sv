// ==============================================================================
// ctrl_tb.sv -- cocotb top of the logic bench around scivane_ctrl
// ==============================================================================

`timescale 1ns / 1ps

module ctrl_tb;

    logic        ref_clk   = 1'b0;
    logic        rst_n     = 1'b0;
    logic        fb        = 1'b0;
    logic        hi        = 1'b0;
    logic        lo        = 1'b0;
    logic [2:0]  reg_addr  = 3'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_we    = 1'b0;
    logic [7:0]  reg_rdata;
    logic [4:0]  band;
    logic [11:0] fine;
    logic [3:0]  m;
    logic        hold;
    logic        gate_en;
    logic        lock;

    // preset request from the bench: lock at preset_n, preset_band, preset_fine
    logic        preset_req  = 1'b0;
    logic [4:0]  preset_n    = 5'd16;
    logic [4:0]  preset_band = 5'd8;
    logic [3:0]  preset_fine = 4'd6;

    scivane_ctrl u_ctrl (
        .\ref      (ref_clk),
        .rst_n     (rst_n),
        .fb        (fb),
        .hi        (hi),
        .lo        (lo),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .band      (band),
        .fine      (fine),
        .m         (m),
        .hold      (hold),
        .gate_en   (gate_en),
        .lock      (lock)
    );

    // Loaded between reference edges, as if lock had just been declared. The
    // bench pulses preset_req after the capture pipeline holds whole cycles,
    // and the window restarts on the next edge.
    always @(posedge preset_req) begin
        u_ctrl.u_regs.n_value     = preset_n;
        u_ctrl.u_seq.started      = 1'b1;
        u_ctrl.u_seq.retried      = 1'b0;
        u_ctrl.u_seq.band         = preset_band;
        u_ctrl.u_seq.fine         = preset_fine;
        u_ctrl.u_seq.m            = preset_n[4:1];
        u_ctrl.u_seq.hold         = 1'b0;
        u_ctrl.u_seq.gate_en      = 1'b1;
        u_ctrl.u_seq.lock         = 1'b1;
        u_ctrl.u_seq.search_fail  = 1'b0;
        u_ctrl.u_seq.timer        = '0;
        u_ctrl.u_seq.state        = u_ctrl.u_seq.S_LOCKED;
        u_ctrl.u_seq.win_restart  = 1'b1;
        u_ctrl.u_lossdet.total    = '0;
        u_ctrl.u_drift.holdoff    = '0;
    end

endmodule

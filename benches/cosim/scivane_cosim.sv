// ==============================================================================
// scivane_cosim.sv -- scivane_ctrl for ngspice d_cosim under Icarus
// ==============================================================================

`timescale 1ns / 1ps

module scivane_cosim #(
    parameter int PRESET      = 0,
    parameter int PRESET_N    = 16,
    parameter int PRESET_BAND = 8,
    parameter int PRESET_FINE = 6
) (
    input  logic [4:0]  in_vec,     // ref, rst_n, fb, hi, lo
    output logic [23:0] out_vec     // band[4:0], fine[11:0], m[3:0], hold, gate_en, lock
);

    logic        ref_clk;
    logic        rst_n;
    logic        fb;
    logic        hi;
    logic        lo;
    logic        release_n = 1'b1;
    logic        live      = 1'b0;
    logic [7:0]  reg_rdata;
    logic [4:0]  band;
    logic [11:0] fine;
    logic [3:0]  m;
    logic        hold;
    logic        gate_en;
    logic        lock;

    // An adc_bridge passes through unknown between in_low and in_high, and
    // Icarus takes 0 to x and x to 1 as two rising edges, so only a known 1
    // counts as high.
    assign ref_clk = in_vec[4] === 1'b1;
    assign rst_n   = in_vec[3] === 1'b1;
    assign fb      = in_vec[2] === 1'b1;
    assign hi      = in_vec[1] === 1'b1;
    assign lo      = in_vec[0] === 1'b1;
    // The outputs hold their start values until the internal reset is
    // released, so the operating point of the deck never sees x.
    function automatic logic [11:0] thermometer(input int code);
        for (int i = 0; i < 12; i++)
            thermometer[i] = i < code;
    endfunction

    localparam logic [23:0] START = (PRESET != 0)
        ? {5'(PRESET_BAND), thermometer(PRESET_FINE), 4'(PRESET_N / 2), 1'b0, 1'b1, 1'b1}
        : {5'd16, thermometer(6), 4'd4, 1'b1, 1'b0, 1'b0};

    assign out_vec = live ? {band, fine, m, hold, gate_en, lock} : START;

    // The register bus is idle in the loop run.
    scivane_ctrl u_ctrl (
        .\ref      (ref_clk),
        .rst_n     (rst_n && release_n),
        .fb        (fb),
        .hi        (hi),
        .lo        (lo),
        .reg_addr  (3'd0),
        .reg_wdata (8'd0),
        .reg_we    (1'b0),
        .reg_rdata (reg_rdata),
        .band      (band),
        .fine      (fine),
        .m         (m),
        .hold      (hold),
        .gate_en   (gate_en),
        .lock      (lock)
    );

    // ------------------------------------------------------------------------
    // Preset in lock (bench only)
    // ------------------------------------------------------------------------

    // A 1 ps internal reset clears every flop, then the sequencer is loaded
    // as if it had just declared lock at PRESET_N, band and fine code, and
    // 1 ps later the outputs leave their start values. The deck must hold
    // rst_n high from time 0. The count window restarts on the fourth
    // reference edge, once the capture pipeline holds whole reference cycles,
    // so the first window already counts W.
    initial begin
        release_n = 1'b0;
        #0.001;
        release_n = 1'b1;
        if (PRESET != 0) begin
            u_ctrl.reset_sync         = 2'b11;
            u_ctrl.u_regs.n_value     = 5'(PRESET_N);
            u_ctrl.u_seq.started      = 1'b1;
            u_ctrl.u_seq.band         = 5'(PRESET_BAND);
            u_ctrl.u_seq.fine         = 4'(PRESET_FINE);
            u_ctrl.u_seq.m            = 4'(PRESET_N / 2);
            u_ctrl.u_seq.hold         = 1'b0;
            u_ctrl.u_seq.gate_en      = 1'b1;
            u_ctrl.u_seq.lock         = 1'b1;
            u_ctrl.u_seq.state        = u_ctrl.u_seq.S_LOCKED;
        end
        #0.001;
        live = 1'b1;
        if (PRESET != 0) begin
            repeat (3) @(posedge ref_clk);
            #1;
            u_ctrl.u_seq.win_restart = 1'b1;
        end
    end

endmodule

// ==============================================================================
// scivane_ctrl.sv -- Scivane control logic top
// ==============================================================================

`timescale 1ns / 1ps

module scivane_ctrl #(
    parameter int W             = 28,
    parameter int BIAS_CYCLES   = 250,
    parameter int START_WINDOWS = 16,
    parameter int HOLD_CYCLES   = 25,
    parameter int FAST_CYCLES   = 15,
    parameter int SETTLE_CYCLES = 220,
    parameter int ACQ_CYCLES    = 250,
    parameter int RAIL_RUN      = 4,
    parameter int RAIL_HOLDOFF  = 200
) (
    input  logic        \ref ,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        hi,
    input  logic        lo,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [4:0]  band,
    output logic [11:0] fine,
    output logic [3:0]  m,
    output logic        hold,
    output logic        gate_en,
    output logic        lock
);

    logic       clk;
    logic [1:0] reset_sync;
    logic       rst_ref_n;
    logic       hi_q;
    logic       lo_q;

    logic [7:0] fb_count;
    logic       win_restart;
    logic       seq_restart;
    logic       search_restart;
    logic       win_done;
    logic [7:0] win_count;

    logic [3:0] n_half;
    logic       n_write;
    logic       override;
    logic       restart;
    logic [4:0] band_override;
    logic [3:0] fine_override;
    logic       override_write;

    logic       search_start;
    logic       search_abort;
    logic       search_done;
    logic [4:0] search_band;
    logic [3:0] search_fine;

    logic       lockdet_enable;
    logic       lockdet_clear;
    logic       lock_ok;
    logic       acq_step_up;
    logic       acq_step_down;
    logic       lossdet_enable;
    logic       loss;
    logic       drift_enable;
    logic       drift_step_up;
    logic       drift_step_down;

    logic [3:0] fine_code;
    logic       search_fail;
    logic       busy;
    logic       loss_event;

    assign clk = \ref ;

    // ------------------------------------------------------------------------
    // Reset release and wcomp flags
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_ref_n = reset_sync[1];

    // wcomp decides on the falling edge, so hi and lo are stable here
    always_ff @(posedge clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            hi_q <= 1'b0;
            lo_q <= 1'b0;
        end else begin
            hi_q <= hi;
            lo_q <= lo;
        end
    end

    // ------------------------------------------------------------------------
    // Counting
    // ------------------------------------------------------------------------

    scivane_fbcount u_count (
        .fb      (fb),
        .ref_clk (clk),
        .rst_n   (rst_n),
        .count   (fb_count)
    );

    assign win_restart = seq_restart || search_restart;

    scivane_window #(.W(W)) u_window (
        .clk      (clk),
        .rst_n    (rst_ref_n),
        .restart  (win_restart),
        .fb_count (fb_count),
        .done     (win_done),
        .count    (win_count)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    scivane_regs u_regs (
        .clk            (clk),
        .rst_n          (rst_ref_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_we         (reg_we),
        .reg_rdata      (reg_rdata),
        .lock           (lock),
        .loss_event     (loss_event),
        .search_fail    (search_fail),
        .busy           (busy),
        .band           (band),
        .fine           (fine_code),
        .n_half         (n_half),
        .n_write        (n_write),
        .override       (override),
        .restart        (restart),
        .band_override  (band_override),
        .fine_override  (fine_override),
        .override_write (override_write)
    );

    // ------------------------------------------------------------------------
    // Search, lock, loss and drift
    // ------------------------------------------------------------------------

    scivane_search #(.W(W)) u_search (
        .clk         (clk),
        .rst_n       (rst_ref_n),
        .start       (search_start),
        .abort       (search_abort),
        .win_done    (win_done),
        .win_count   (win_count),
        .win_restart (search_restart),
        .band        (search_band),
        .fine        (search_fine),
        .done        (search_done)
    );

    scivane_lockdet #(.W(W), .RAIL_HOLDOFF(RAIL_HOLDOFF)) u_lockdet (
        .clk       (clk),
        .rst_n     (rst_ref_n),
        .enable    (lockdet_enable),
        .clear     (lockdet_clear),
        .win_done  (win_done),
        .win_count (win_count),
        .hi        (hi_q),
        .lo        (lo_q),
        .fine      (fine_code),
        .lock_ok   (lock_ok),
        .step_up   (acq_step_up),
        .step_down (acq_step_down)
    );

    scivane_lossdet #(.W(W)) u_lossdet (
        .clk       (clk),
        .rst_n     (rst_ref_n),
        .enable    (lossdet_enable),
        .win_done  (win_done),
        .win_count (win_count),
        .loss      (loss)
    );

    scivane_drift #(.W(W), .RAIL_RUN(RAIL_RUN), .RAIL_HOLDOFF(RAIL_HOLDOFF)) u_drift (
        .clk       (clk),
        .rst_n     (rst_ref_n),
        .enable    (drift_enable),
        .win_done  (win_done),
        .win_count (win_count),
        .hi        (hi_q),
        .lo        (lo_q),
        .fine      (fine_code),
        .step_up   (drift_step_up),
        .step_down (drift_step_down)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    scivane_seq #(
        .W             (W),
        .BIAS_CYCLES   (BIAS_CYCLES),
        .START_WINDOWS (START_WINDOWS),
        .HOLD_CYCLES   (HOLD_CYCLES),
        .FAST_CYCLES   (FAST_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .ACQ_CYCLES    (ACQ_CYCLES)
    ) u_seq (
        .clk             (clk),
        .rst_n           (rst_ref_n),
        .n_half          (n_half),
        .n_write         (n_write),
        .restart         (restart),
        .override        (override),
        .band_override   (band_override),
        .fine_override   (fine_override),
        .override_write  (override_write),
        .win_done        (win_done),
        .win_count       (win_count),
        .win_restart     (seq_restart),
        .search_start    (search_start),
        .search_abort    (search_abort),
        .search_done     (search_done),
        .search_band     (search_band),
        .search_fine     (search_fine),
        .lockdet_enable  (lockdet_enable),
        .lockdet_clear   (lockdet_clear),
        .lock_ok         (lock_ok),
        .acq_step_up     (acq_step_up),
        .acq_step_down   (acq_step_down),
        .lossdet_enable  (lossdet_enable),
        .loss            (loss),
        .drift_enable    (drift_enable),
        .drift_step_up   (drift_step_up),
        .drift_step_down (drift_step_down),
        .band            (band),
        .fine            (fine_code),
        .m               (m),
        .hold            (hold),
        .gate_en         (gate_en),
        .lock            (lock),
        .search_fail     (search_fail),
        .busy            (busy),
        .loss_event      (loss_event)
    );

    // thermometer: code k switches units f0 .. f(k-1) on
    always_comb begin
        for (int i = 0; i < 12; i++)
            fine[i] = fine_code > 4'(i);
    end

endmodule

// ==============================================================================
// scivane_seq.sv -- start-up and relock sequencer
// ==============================================================================

`timescale 1ns / 1ps

module scivane_seq #(
    parameter int W             = 28,
    parameter int BIAS_CYCLES   = 250,
    parameter int START_WINDOWS = 16,
    parameter int HOLD_CYCLES   = 25,
    parameter int FAST_CYCLES   = 15,
    parameter int SETTLE_CYCLES = 220,
    parameter int ACQ_CYCLES    = 250
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic [3:0] n_half,
    input  logic       n_write,
    input  logic       restart,
    input  logic       override,
    input  logic [4:0] band_override,
    input  logic [3:0] fine_override,
    input  logic       override_write,

    input  logic       win_done,
    input  logic [7:0] win_count,
    output logic       win_restart,

    output logic       search_start,
    output logic       search_abort,
    input  logic       search_done,
    input  logic [4:0] search_band,
    input  logic [3:0] search_fine,

    output logic       lockdet_enable,
    output logic       lockdet_clear,
    input  logic       lock_ok,
    input  logic       acq_step_up,
    input  logic       acq_step_down,

    output logic       lossdet_enable,
    input  logic       loss,

    output logic       drift_enable,
    input  logic       drift_step_up,
    input  logic       drift_step_down,

    output logic [4:0] band,
    output logic [3:0] fine,
    output logic [3:0] m,
    output logic       hold,
    output logic       gate_en,
    output logic       lock,
    output logic       search_fail,
    output logic       busy,
    output logic       loss_event
);

    typedef enum logic [3:0] {
        S_BIAS, S_START, S_GATE, S_PRESET, S_SEARCH, S_FINE,
        S_SETTLE, S_ACQUIRE, S_LOCKED, S_LOST, S_FAIL
    } state_t;

    // The two lock windows end with the settling wait. The 3 cycles cover the
    // registered restart, window result and lock decision.
    localparam int LOCK_WINDOWS_AT = SETTLE_CYCLES - 2 * W - 3;

    state_t     state;
    logic [8:0] timer;
    logic [4:0] start_windows;
    logic [7:0] last_count;
    logic       started;
    logic       retried;
    logic       settled_ok;
    logic       override_last;
    logic       override_left;
    logic       relock_request;
    logic       count_steady;
    logic       count_match;
    logic       step_up;
    logic       step_down;

    // ------------------------------------------------------------------------
    // Requests and steps
    // ------------------------------------------------------------------------

    // leaving override searches again, as a write of N does
    assign override_left  = override_last && !override;
    assign relock_request = n_write || restart || override_left || (override && override_write);

    assign count_steady = win_count != '0 && last_count != '0
                       && (win_count - last_count <= 8'd1 || last_count - win_count <= 8'd1);
    assign count_match  = win_count >= 8'(W - 1) && win_count <= 8'(W + 1);

    assign step_up   = (state == S_LOCKED) ? drift_step_up   : acq_step_up;
    assign step_down = (state == S_LOCKED) ? drift_step_down : acq_step_down;

    assign lockdet_enable = (state == S_SETTLE && timer > 9'(LOCK_WINDOWS_AT)) || state == S_ACQUIRE;
    assign lossdet_enable = state == S_LOCKED;
    assign drift_enable   = state == S_LOCKED && !override;
    assign search_abort   = state != S_SEARCH;
    assign busy           = state != S_LOCKED && state != S_FAIL;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= S_BIAS;
            timer         <= '0;
            start_windows <= '0;
            last_count    <= '0;
            started       <= 1'b0;
            retried       <= 1'b0;
            settled_ok    <= 1'b0;
            override_last <= 1'b0;
            win_restart   <= 1'b0;
            search_start  <= 1'b0;
            lockdet_clear <= 1'b0;
            band          <= 5'd16;
            fine          <= 4'd6;
            m             <= 4'd4;
            hold          <= 1'b1;
            gate_en       <= 1'b0;
            lock          <= 1'b0;
            search_fail   <= 1'b0;
            loss_event    <= 1'b0;
        end else begin
            override_last <= override;
            win_restart   <= 1'b0;
            search_start  <= 1'b0;
            lockdet_clear <= 1'b0;
            loss_event    <= 1'b0;

            case (state)
                // bias settling after reset
                S_BIAS: begin
                    timer <= timer + 1'b1;
                    if (timer == 9'(BIAS_CYCLES - 1)) begin
                        timer         <= '0;
                        start_windows <= '0;
                        last_count    <= '0;
                        win_restart   <= 1'b1;
                        state         <= S_START;
                    end
                end

                // two equal nonzero counts, so a silent ring never reads as slow
                S_START: if (win_done) begin
                    last_count <= win_count;
                    if (count_steady) begin
                        started <= 1'b1;
                        state   <= S_GATE;
                    end else if (start_windows == 5'(START_WINDOWS - 1)) begin
                        search_fail <= 1'b1;
                        state       <= S_FAIL;
                    end else begin
                        start_windows <= start_windows + 1'b1;
                    end
                end

                // gate closed one cycle ahead of any code change
                S_GATE: begin
                    hold  <= 1'b1;
                    fine  <= 4'd6;
                    m     <= n_half;
                    timer <= '0;
                    state <= S_PRESET;
                end

                S_PRESET: begin
                    timer <= timer + 1'b1;
                    if (timer == 9'(HOLD_CYCLES - 1)) begin
                        timer <= '0;
                        if (override) begin
                            band  <= band_override;
                            fine  <= fine_override;
                            state <= S_FINE;
                        end else begin
                            search_start <= 1'b1;
                            state        <= S_SEARCH;
                        end
                    end
                end

                S_SEARCH: begin
                    band <= search_band;
                    fine <= search_fine;
                    if (search_done) begin
                        timer <= '0;
                        state <= S_FINE;
                    end
                end

                // fast fine move under the hold
                S_FINE: begin
                    timer <= timer + 1'b1;
                    if (timer == 9'(FAST_CYCLES - 1)) begin
                        timer      <= '0;
                        hold       <= 1'b0;
                        settled_ok <= 1'b0;
                        state      <= S_SETTLE;
                    end
                end

                // settling wait, with the lock windows in its last cycles
                S_SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == 9'(LOCK_WINDOWS_AT)) begin
                        win_restart   <= 1'b1;
                        lockdet_clear <= 1'b1;
                    end
                    if (lock_ok)
                        settled_ok <= 1'b1;
                    else if (step_up && fine != 4'd12)
                        fine <= fine + 1'b1;
                    else if (step_down && fine != 4'd0)
                        fine <= fine - 1'b1;
                    if (timer == 9'(SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        if (settled_ok || lock_ok) begin
                            retried <= 1'b0;
                            gate_en <= 1'b1;
                            lock    <= 1'b1;
                            state   <= S_LOCKED;
                        end else begin
                            state <= S_ACQUIRE;
                        end
                    end
                end

                // time-out counted from the end of the settling wait
                S_ACQUIRE: begin
                    timer <= timer + 1'b1;
                    if (lock_ok) begin
                        retried <= 1'b0;
                        gate_en <= 1'b1;
                        lock    <= 1'b1;
                        state   <= S_LOCKED;
                    end else if (step_up && fine != 4'd12) begin
                        fine <= fine + 1'b1;
                    end else if (step_down && fine != 4'd0) begin
                        fine <= fine - 1'b1;
                    end else if (timer == 9'(ACQ_CYCLES - 1)) begin
                        timer <= '0;
                        if (!retried) begin
                            retried <= 1'b1;
                            state   <= S_GATE;
                        end else begin
                            search_fail <= 1'b1;
                            state       <= S_FAIL;
                        end
                    end
                end

                // loss of lock closes the gate before anything else moves
                S_LOCKED: begin
                    if (loss) begin
                        gate_en    <= 1'b0;
                        lock       <= 1'b0;
                        loss_event <= 1'b1;
                        timer      <= '0;
                        state      <= S_LOST;
                    end else if (step_up && fine != 4'd12) begin
                        fine <= fine + 1'b1;
                    end else if (step_down && fine != 4'd0) begin
                        fine <= fine - 1'b1;
                    end
                end

                // The settling wait starts once a window matches. Loss is seen
                // up to a window after the disturbance, and a wait started at
                // once can end with the phase error still over 100 ps.
                S_LOST: begin
                    timer <= timer + 1'b1;
                    if (win_done && count_match) begin
                        timer      <= '0;
                        settled_ok <= 1'b0;
                        state      <= S_SETTLE;
                    end else if (timer == 9'(ACQ_CYCLES - 1)) begin
                        timer <= '0;
                        if (!retried) begin
                            retried <= 1'b1;
                            state   <= S_GATE;
                        end else begin
                            search_fail <= 1'b1;
                            state       <= S_FAIL;
                        end
                    end
                end

                S_FAIL: begin
                    hold    <= 1'b1;
                    gate_en <= 1'b0;
                    lock    <= 1'b0;
                end

                default: state <= S_FAIL;
            endcase

            // a write of N, a restart, an override code or leaving override
            // restarts the relock
            if (relock_request && state != S_BIAS) begin
                gate_en     <= 1'b0;
                lock        <= 1'b0;
                search_fail <= 1'b0;
                retried     <= 1'b0;
                timer       <= '0;
                if (started) begin
                    state <= S_GATE;
                end else begin
                    start_windows <= '0;
                    last_count    <= '0;
                    win_restart   <= 1'b1;
                    state         <= S_START;
                end
            end
        end
    end

endmodule

// ==============================================================================
// scivane_search.sv -- binary band search and fine preset under the hold
// ==============================================================================

`timescale 1ns / 1ps

module scivane_search #(
    parameter int W           = 28,
    parameter int CODE_SETTLE = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       win_done,
    input  logic [7:0] win_count,
    output logic       win_restart,
    output logic [4:0] band,
    output logic [3:0] fine,
    output logic       done
);

    typedef enum logic [2:0] {
        IDLE, SETTLE, MEASURE, CHOOSE, FINAL_SETTLE, FINAL_MEASURE, PRESET
    } phase_t;

    phase_t     phase;
    logic [2:0] bit_index;
    logic [4:0] code;
    logic [7:0] kept_count;
    logic       kept_valid;
    logic [7:0] rejected_count;
    logic [4:0] last_band;
    logic [7:0] last_count;
    logic       have_last;
    logic       zero_check;
    logic [3:0] timer;
    logic       too_fast;

    // ------------------------------------------------------------------------
    // Decision on one window
    // ------------------------------------------------------------------------

    // A divider that drops edges reads a fast band as slow, so a count that
    // falls when the search moves to a faster band is taken as too fast.
    assign too_fast = win_count >= 8'(W)
                   || (have_last && band < last_band && win_count < last_count);

    // ------------------------------------------------------------------------
    // Fine units for the count at vmid
    // ------------------------------------------------------------------------

    // Fine units per count error, in sixteenths, from each band's fine step
    // at tt (datasheet, Band tuning): 16 / (W |fine step|).
    function automatic logic [6:0] units_per_count(input logic [4:0] b);
        case (b)
            5'd0:  units_per_count = 7'd27;  5'd1:  units_per_count = 7'd28;
            5'd2:  units_per_count = 7'd29;  5'd3:  units_per_count = 7'd30;
            5'd4:  units_per_count = 7'd31;  5'd5:  units_per_count = 7'd31;
            5'd6:  units_per_count = 7'd32;  5'd7:  units_per_count = 7'd33;
            5'd8:  units_per_count = 7'd34;  5'd9:  units_per_count = 7'd35;
            5'd10: units_per_count = 7'd37;  5'd11: units_per_count = 7'd38;
            5'd12: units_per_count = 7'd39;  5'd13: units_per_count = 7'd40;
            5'd14: units_per_count = 7'd41;  5'd15: units_per_count = 7'd42;
            5'd16: units_per_count = 7'd44;  5'd17: units_per_count = 7'd45;
            5'd18: units_per_count = 7'd46;  5'd19: units_per_count = 7'd48;
            5'd20: units_per_count = 7'd49;  5'd21: units_per_count = 7'd51;
            5'd22: units_per_count = 7'd52;  5'd23: units_per_count = 7'd54;
            5'd24: units_per_count = 7'd56;  5'd25: units_per_count = 7'd57;
            5'd26: units_per_count = 7'd59;  5'd27: units_per_count = 7'd61;
            5'd28: units_per_count = 7'd63;  5'd29: units_per_count = 7'd65;
            5'd30: units_per_count = 7'd67;  default: units_per_count = 7'd67;
        endcase
    endfunction

    function automatic logic [3:0] fine_preset(input logic [4:0] b, input logic [7:0] c);
        logic signed [8:0]  error;
        logic signed [16:0] scaled;
        logic signed [8:0]  units;
        logic signed [8:0]  target;
        error = $signed({1'b0, c}) - 9'(W);
        if (error > 9'sd24)  error = 9'sd24;
        if (error < -9'sd24) error = -9'sd24;
        scaled = error * $signed({1'b0, units_per_count(b)}) + 17'sd8;
        units  = 9'(scaled >>> 4);
        target = 9'sd6 + units;
        if (target < 9'sd0)  target = 9'sd0;
        if (target > 9'sd12) target = 9'sd12;
        fine_preset = target[3:0];
    endfunction

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            bit_index      <= 3'd4;
            code           <= '0;
            band           <= 5'd16;
            fine           <= 4'd6;
            kept_count     <= '0;
            kept_valid     <= 1'b0;
            rejected_count <= '0;
            last_band      <= '0;
            last_count     <= '0;
            have_last      <= 1'b0;
            zero_check     <= 1'b0;
            timer          <= '0;
            win_restart    <= 1'b0;
            done           <= 1'b0;
        end else if (abort) begin
            phase       <= IDLE;
            zero_check  <= 1'b0;
            win_restart <= 1'b0;
            done        <= 1'b0;
        end else begin
            win_restart <= 1'b0;
            done        <= 1'b0;

            case (phase)
                IDLE: if (start) begin
                    bit_index  <= 3'd4;
                    code       <= '0;
                    band       <= 5'd16;
                    fine       <= 4'd6;
                    kept_valid <= 1'b0;
                    have_last  <= 1'b0;
                    zero_check <= 1'b0;
                    timer      <= '0;
                    phase      <= SETTLE;
                end

                // new code, then a fresh window
                SETTLE, FINAL_SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == 4'(CODE_SETTLE - 1)) begin
                        win_restart <= 1'b1;
                        if (phase == SETTLE) phase <= MEASURE;
                        else                 phase <= FINAL_MEASURE;
                    end
                end

                MEASURE: if (win_done) begin
                    have_last  <= 1'b1;
                    last_band  <= band;
                    last_count <= win_count;
                    if (too_fast) begin
                        code       <= band;
                        kept_count <= win_count;
                        kept_valid <= 1'b1;
                    end else begin
                        rejected_count <= win_count;
                    end
                    timer <= '0;
                    if (bit_index == 3'd0) begin
                        phase <= CHOOSE;
                    end else begin
                        bit_index <= bit_index - 1'b1;
                        band      <= (too_fast ? band : code) | (5'd1 << (bit_index - 1'b1));
                        phase     <= SETTLE;
                    end
                end

                // code k is the last kept trial and k + 1 the last rejected one
                CHOOSE: begin
                    timer <= '0;
                    if (code == 5'd31) begin
                        band  <= 5'd31;
                        phase <= FINAL_SETTLE;
                    end else if (!kept_valid) begin
                        // every trial was slow, so band 0 was never tried
                        band       <= 5'd0;
                        zero_check <= 1'b1;
                        phase      <= FINAL_SETTLE;
                    end else begin
                        if (kept_count < rejected_count)
                            band <= code + 1'b1;
                        else if ((kept_count - 8'(W)) <= (8'(W) - rejected_count))
                            band <= code;
                        else
                            band <= code + 1'b1;
                        phase <= FINAL_SETTLE;
                    end
                end

                FINAL_MEASURE: if (win_done) begin
                    zero_check <= 1'b0;
                    if (zero_check && win_count < rejected_count) begin
                        band <= 5'd1;
                        fine <= fine_preset(5'd1, rejected_count);
                    end else begin
                        fine <= fine_preset(band, win_count);
                    end
                    phase <= PRESET;
                end

                PRESET: begin
                    done  <= 1'b1;
                    phase <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule

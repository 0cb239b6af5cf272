`timescale 1ps/1ps
// CTLE and swing adaptation

module rx_adapt (
    input  logic        clk,
    input  logic        rst,
    input  logic        load,
    input  logic        adapt_run,
    input  logic [4:0]  ctle_start,
    input  logic [2:0]  swing_start,
    input  logic [15:0] phase_words,
    input  logic        det_hp,
    input  logic        det_lp,
    input  logic        ctle_override,
    input  logic [4:0]  ctle_override_code,
    input  logic        swing_override,
    input  logic [2:0]  swing_override_code,
    output logic        det_swap,
    output logic        det_az,
    output logic        det_clk,
    output logic [4:0]  ctle_code,
    output logic [30:0] ctle_therm,
    output logic [2:0]  swing_code,
    output logic        ctle_settled,
    output logic        swing_settled,
    output logic        ctle_pinned,
    output logic        swing_pinned,
    output logic        adapt_done
);

    localparam logic [2:0] SETTLE_COUNT = 3'd4;
    localparam logic [4:0] COARSE_STEP = 5'd4;
    localparam logic [4:0] SWING_TOP = 5'd28;

    typedef enum logic [2:0] {IDLE, AUTOZERO, COMPARE, LATCH, READ} phase_t;

    phase_t      detector_phase;
    logic [15:0] phase_count;
    logic        swap_first;

    // CTLE loop state
    logic [4:0] ctle_level;
    logic       ctle_fine, ctle_have_last, ctle_last_down;
    logic [2:0] ctle_reversals, ctle_pushes, ctle_after_freeze;

    // Swing loop state, level in quarter codes
    logic [4:0] swing_level;
    logic       swing_fine, swing_have_last, swing_last_up;
    logic [2:0] swing_reversals, swing_pushes;
    logic [1:0] sigma_delta;

    logic       ctle_down, swing_up;
    logic       ctle_reversal, swing_reversal, ctle_push, swing_push;
    logic [4:0] ctle_next, swing_next;
    logic [2:0] ctle_reversals_next, ctle_pushes_next, swing_reversals_next, swing_pushes_next;
    logic [2:0] ctle_after_next;

    // Undo the swap sense, then step each loop
    always_comb begin
        ctle_down = det_hp ^ swap_first;
        swing_up = det_lp ^ swap_first;

        ctle_push = ctle_down ? (ctle_level == 5'd0) : (ctle_level == 5'd31);
        ctle_reversal = ctle_have_last && (ctle_down != ctle_last_down);
        if (ctle_down)
            ctle_next = (ctle_fine || ctle_reversal) ? ctle_level - 5'(!ctle_push)
                      : (ctle_level < COARSE_STEP ? 5'd0 : ctle_level - COARSE_STEP);
        else
            ctle_next = (ctle_fine || ctle_reversal) ? ctle_level + 5'(!ctle_push)
                      : (ctle_level > 5'd31 - COARSE_STEP ? 5'd31 : ctle_level + COARSE_STEP);
        ctle_reversals_next = ctle_reversal ? (ctle_reversals == 3'd7 ? 3'd7 : ctle_reversals + 3'd1) : 3'd0;
        ctle_pushes_next = ctle_push ? (ctle_pushes == 3'd7 ? 3'd7 : ctle_pushes + 3'd1) : 3'd0;
        ctle_after_next = (swing_settled && ctle_after_freeze != 3'd7) ? ctle_after_freeze + 3'd1
                                                                      : ctle_after_freeze;

        swing_push = swing_up ? (swing_level == SWING_TOP) : (swing_level == 5'd0);
        swing_reversal = swing_have_last && (swing_up != swing_last_up);
        if (swing_up)
            swing_next = (swing_fine || swing_reversal) ? swing_level + 5'(!swing_push)
                       : (swing_level > SWING_TOP - COARSE_STEP ? SWING_TOP : swing_level + COARSE_STEP);
        else
            swing_next = (swing_fine || swing_reversal) ? swing_level - 5'(!swing_push)
                       : (swing_level < COARSE_STEP ? 5'd0 : swing_level - COARSE_STEP);
        swing_reversals_next = swing_reversal ? (swing_reversals == 3'd7 ? 3'd7 : swing_reversals + 3'd1) : 3'd0;
        swing_pushes_next = swing_push ? (swing_pushes == 3'd7 ? 3'd7 : swing_pushes + 3'd1) : 3'd0;
    end

    // Sequence the detector and apply each decision
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            detector_phase <= IDLE;
            phase_count <= '0;
            swap_first <= 1'b0;
            ctle_level <= '0;
            swing_level <= '0;
            ctle_fine <= 1'b0;
            ctle_have_last <= 1'b0;
            ctle_last_down <= 1'b0;
            ctle_reversals <= '0;
            ctle_pushes <= '0;
            ctle_after_freeze <= '0;
            swing_fine <= 1'b0;
            swing_have_last <= 1'b0;
            swing_last_up <= 1'b0;
            swing_reversals <= '0;
            swing_pushes <= '0;
            ctle_settled <= 1'b0;
            swing_settled <= 1'b0;
            ctle_pinned <= 1'b0;
            swing_pinned <= 1'b0;
        end else if (load) begin
            detector_phase <= IDLE;
            phase_count <= '0;
            swap_first <= 1'b0;
            ctle_level <= ctle_start;
            swing_level <= {swing_start, 2'b00};
            ctle_fine <= 1'b0;
            ctle_have_last <= 1'b0;
            ctle_reversals <= '0;
            ctle_pushes <= '0;
            ctle_after_freeze <= '0;
            swing_fine <= 1'b0;
            swing_have_last <= 1'b0;
            swing_reversals <= '0;
            swing_pushes <= '0;
            ctle_settled <= 1'b0;
            swing_settled <= 1'b0;
            ctle_pinned <= 1'b0;
            swing_pinned <= 1'b0;
        end else if (!adapt_run || adapt_done) begin
            detector_phase <= IDLE;
            phase_count <= '0;
        end else begin
            case (detector_phase)
                IDLE: begin
                    detector_phase <= AUTOZERO;
                    phase_count <= '0;
                end

                AUTOZERO, COMPARE: begin
                    if (phase_count + 16'd1 >= phase_words) begin
                        if (detector_phase == AUTOZERO)
                            detector_phase <= COMPARE;
                        else
                            detector_phase <= LATCH;
                        phase_count <= '0;
                    end else begin
                        phase_count <= phase_count + 16'd1;
                    end
                end

                LATCH: detector_phase <= READ;

                READ: begin
                    detector_phase <= AUTOZERO;
                    swap_first <= ~swap_first;

                    if (!ctle_settled) begin
                        ctle_level <= ctle_next;
                        ctle_fine <= ctle_fine || ctle_reversal;
                        ctle_have_last <= 1'b1;
                        ctle_last_down <= ctle_down;
                        ctle_reversals <= ctle_reversals_next;
                        ctle_pushes <= ctle_pushes_next;
                        ctle_after_freeze <= ctle_after_next;
                        // Settle the CTLE only after a few decisions on the frozen swing
                        if ((ctle_reversals_next >= SETTLE_COUNT || ctle_pushes_next >= SETTLE_COUNT)
                            && ctle_after_next >= SETTLE_COUNT) begin
                            ctle_settled <= 1'b1;
                            ctle_pinned <= ctle_pushes_next >= SETTLE_COUNT;
                        end
                    end

                    if (!swing_settled) begin
                        swing_level <= swing_next;
                        swing_fine <= swing_fine || swing_reversal;
                        swing_have_last <= 1'b1;
                        swing_last_up <= swing_up;
                        swing_reversals <= swing_reversals_next;
                        swing_pushes <= swing_pushes_next;
                        if (swing_reversals_next >= SETTLE_COUNT || swing_pushes_next >= SETTLE_COUNT) begin
                            swing_settled <= 1'b1;
                            swing_pinned <= swing_pushes_next >= SETTLE_COUNT;
                        end
                    end
                end

                default: detector_phase <= IDLE;
            endcase
        end
    end

    assign adapt_done = ctle_settled && swing_settled;

    // Drive the detector controls from registers
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            det_az <= 1'b0;
            det_swap <= 1'b0;
            det_clk <= 1'b0;
        end else begin
            det_az <= (detector_phase == AUTOZERO);
            det_clk <= (detector_phase == LATCH);
            if (detector_phase == AUTOZERO)
                det_swap <= swap_first;
            else if (detector_phase == COMPARE)
                det_swap <= ~swap_first;
        end
    end

    logic [4:0]  ctle_target, ctle_step;
    logic [30:0] ctle_step_therm;
    logic [2:0]  swing_target, swing_dithered;
    logic [2:0]  sigma_sum;

    // Dither the swing LSB with a first-order sigma-delta
    always_comb begin
        sigma_sum = {1'b0, sigma_delta} + {1'b0, swing_level[1:0]};
        swing_dithered = swing_level[4:2] + {2'b00, sigma_sum[2]};
        ctle_target = ctle_override ? ctle_override_code : ctle_level;
        swing_target = swing_override ? swing_override_code : swing_dithered;
    end

    // Step the CTLE code and decode the step into thermometer lines
    always_comb begin
        if (ctle_target > ctle_code)
            ctle_step = ctle_code + 5'd1;
        else if (ctle_target < ctle_code)
            ctle_step = ctle_code - 5'd1;
        else
            ctle_step = ctle_code;
        for (int line = 0; line < 31; line++)
            ctle_step_therm[line] = (ctle_step > 5'(line));
    end

    // Move each code at most one step a word
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            sigma_delta <= '0;
            ctle_code <= '0;
            ctle_therm <= '0;
            swing_code <= '0;
        end else begin
            sigma_delta <= sigma_sum[1:0];
            ctle_code <= ctle_step;
            ctle_therm <= ctle_step_therm;
            if (swing_target > swing_code)
                swing_code <= swing_code + 3'd1;
            else if (swing_target < swing_code)
                swing_code <= swing_code - 3'd1;
        end
    end

endmodule

`timescale 1ps/1ps
// Bring-up sequencer

module rx_sequencer (
    input  logic               clk,
    input  logic               rst,
    input  logic               run,
    input  logic               skip_adapt,
    input  logic               video_request,
    input  logic [15:0]        offset_words,
    input  logic [15:0]        adapt_timeout,
    input  logic [15:0]        lock_timeout,
    input  logic [15:0]        check_timeout,
    input  logic [7:0]         transition_floor,
    input  logic               adapt_done,
    input  logic               early_vote,
    input  logic               late_vote,
    input  logic [4:0]         transitions,
    input  logic [4:0]         equal_pairs,
    input  logic [4:0]         edge_mismatches,
    input  logic signed [11:0] integrator,
    input  logic               synced,
    input  logic [4:0]         errors,
    input  logic [7:0]         flags_clear,
    output logic               adapt_load,
    output logic               adapt_run,
    output logic               cdr_run,
    output logic               check_enable,
    output logic signed [6:0]  check_offset,
    output logic [2:0]         state_code,
    output logic               cdr_locked,
    output logic               ready,
    output logic               beyond_reach,
    output logic               video_active,
    output logic [7:0]         flags,
    output logic [15:0]        adapt_words,
    output logic [15:0]        check_attempts
);

    localparam int LOCK_WINDOW = 1024;
    localparam int CHECK_WINDOW = 4096;
    localparam int LOCK_BALANCE = 64;
    localparam int ALIGN_MINIMUM = 1024;
    localparam int SETTLE_WORDS = 8;
    localparam logic signed [6:0] CHECK_STEP = 7'sd8;

    // Flag bits
    localparam int OFFSET_DONE = 0;
    localparam int ADAPT_DONE = 1;
    localparam int LOCKED = 2;
    localparam int READY_REACHED = 3;
    localparam int ADAPT_TIMEOUT = 4;
    localparam int LOCK_TIMEOUT = 5;
    localparam int CHECK_TIMEOUT = 6;
    localparam int EDGE_MISALIGNED = 7;

    typedef enum logic [3:0] {
        RESET, OFFSET, ADAPT, LOCK, CHECK_LOCK, CHECK_SLEW, CHECK_RUN, READY, FAIL
    } state_t;

    state_t      state;
    logic [15:0] state_words;
    logic [1:0]  check_step;
    logic signed [6:0] target_offset;
    logic [3:0]  settle_count;

    // Window sums
    logic [12:0] window_words;
    logic [16:0] transition_sum, equal_sum, mismatch_sum;
    logic [12:0] early_sum, late_sum;
    logic signed [11:0] integrator_low, integrator_high;
    logic signed [23:0] integrator_sum;
    logic signed [12:0] last_mean;
    logic        last_mean_valid;
    logic        saw_error, saw_unsynced;

    logic        window_end, lock_ok, aligned, misaligned, check_ok, attempt_failed;
    logic [16:0] lock_floor, check_floor;
    logic [12:0] vote_gap;
    logic [12:0] spread;
    logic signed [12:0] middle, window_mean, mean_shift;
    logic [12:0] magnitude, allowance, shift_size;
    logic        timed_out;

    // Judge the window that has just filled
    always_comb begin
        lock_floor = {1'b0, transition_floor, 8'd0} >> 2;
        check_floor = {1'b0, transition_floor, 8'd0};
        vote_gap = (early_sum > late_sum) ? early_sum - late_sum : late_sum - early_sum;
        spread = 13'(integrator_high) - 13'(integrator_low);

        // Widen the swing and vote limits by half the integrator's mid value, and judge settling by the
        // change of its window mean. Under a frequency offset the integrator follows the interpolator's
        // uneven code steps as the code turns, and that ripple grows with the offset.
        middle = (13'(integrator_high) + 13'(integrator_low)) >>> 1;
        magnitude = middle[12] ? 13'(-middle) : 13'(middle);
        allowance = 13'(LOCK_BALANCE) + (magnitude >> 1);
        window_mean = 13'(integrator_sum >>> $clog2(LOCK_WINDOW));
        mean_shift = window_mean - last_mean;
        shift_size = mean_shift[12] ? 13'(-mean_shift) : 13'(mean_shift);

        aligned = {mismatch_sum, 4'd0} <= {4'd0, equal_sum};
        misaligned = (equal_sum >= 17'(ALIGN_MINIMUM)) && ({mismatch_sum, 2'd0} > {2'd0, equal_sum});
        lock_ok = (transition_sum >= lock_floor) && (vote_gap <= allowance) && (spread <= allowance)
                  && last_mean_valid && (shift_size <= 13'(LOCK_BALANCE)) && aligned;
        check_ok = (transition_sum >= check_floor) && aligned && !saw_error && !saw_unsynced;
        if (state == CHECK_RUN)
            window_end = (window_words == 13'(CHECK_WINDOW));
        else
            window_end = (window_words == 13'(LOCK_WINDOW));
        attempt_failed = (state == CHECK_RUN) && ((errors != 0) || !synced || (window_end && !check_ok));
        case (state)
            ADAPT: timed_out = state_words >= adapt_timeout;
            LOCK: timed_out = state_words >= lock_timeout;
            CHECK_LOCK, CHECK_SLEW, CHECK_RUN: timed_out = state_words >= check_timeout;
            default: timed_out = 1'b0;
        endcase
    end

    // Accumulate the window
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            window_words <= '0;
            transition_sum <= '0;
            equal_sum <= '0;
            mismatch_sum <= '0;
            early_sum <= '0;
            late_sum <= '0;
            integrator_low <= '0;
            integrator_high <= '0;
            integrator_sum <= '0;
            saw_error <= 1'b0;
            saw_unsynced <= 1'b0;
        end else if (window_end || attempt_failed
                     || !(state == LOCK || state == CHECK_LOCK || state == CHECK_RUN)) begin
            window_words <= '0;
            transition_sum <= '0;
            equal_sum <= '0;
            mismatch_sum <= '0;
            early_sum <= '0;
            late_sum <= '0;
            integrator_low <= integrator;
            integrator_high <= integrator;
            integrator_sum <= '0;
            saw_error <= 1'b0;
            saw_unsynced <= 1'b0;
        end else begin
            window_words <= window_words + 13'd1;
            transition_sum <= transition_sum + 17'(transitions);
            equal_sum <= equal_sum + 17'(equal_pairs);
            mismatch_sum <= mismatch_sum + 17'(edge_mismatches);
            early_sum <= early_sum + 13'(early_vote);
            late_sum <= late_sum + 13'(late_vote);
            if (integrator < integrator_low)
                integrator_low <= integrator;
            if (integrator > integrator_high)
                integrator_high <= integrator;
            integrator_sum <= integrator_sum + 24'(integrator);
            saw_error <= saw_error || (errors != 0);
            saw_unsynced <= saw_unsynced || !synced;
        end
    end

    // Keep each lock window's integrator mean for the next window
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            last_mean <= '0;
            last_mean_valid <= 1'b0;
        end else if (!(state == LOCK || state == CHECK_LOCK)) begin
            last_mean_valid <= 1'b0;
        end else if (window_end) begin
            last_mean <= window_mean;
            last_mean_valid <= 1'b1;
        end
    end

    // Step through bring-up
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state <= RESET;
            state_words <= '0;
            check_step <= '0;
            target_offset <= '0;
            settle_count <= '0;
            flags <= '0;
            adapt_words <= '0;
            check_attempts <= '0;
            video_active <= 1'b0;
        end else begin
            flags <= flags & ~flags_clear;
            if (state_words != 16'hffff)
                state_words <= state_words + 16'd1;

            if (!run) begin
                state <= RESET;
                target_offset <= '0;
                video_active <= 1'b0;
            end else begin
                case (state)
                    RESET: begin
                        state <= OFFSET;
                        state_words <= '0;
                        adapt_words <= '0;
                        check_attempts <= '0;
                    end

                    OFFSET: begin
                        if (state_words >= offset_words) begin
                            flags[OFFSET_DONE] <= 1'b1;
                            if (skip_adapt)
                                state <= LOCK;
                            else
                                state <= ADAPT;
                            state_words <= '0;
                        end
                    end

                    ADAPT: begin
                        if (adapt_words != 16'hffff)
                            adapt_words <= adapt_words + 16'd1;
                        if (adapt_done) begin
                            flags[ADAPT_DONE] <= 1'b1;
                            state <= LOCK;
                            state_words <= '0;
                        end else if (timed_out) begin
                            flags[ADAPT_TIMEOUT] <= 1'b1;
                            state <= LOCK;
                            state_words <= '0;
                        end
                    end

                    LOCK: begin
                        if (window_end && lock_ok) begin
                            flags[LOCKED] <= 1'b1;
                            state <= CHECK_SLEW;
                            check_step <= '0;
                            target_offset <= '0;
                            settle_count <= '0;
                            state_words <= '0;
                        end else if (timed_out) begin
                            flags[LOCK_TIMEOUT] <= 1'b1;
                            state <= CHECK_LOCK;
                            state_words <= '0;
                        end
                        if (window_end && misaligned)
                            flags[EDGE_MISALIGNED] <= 1'b1;
                    end

                    CHECK_LOCK: begin
                        if (window_end && lock_ok) begin
                            flags[LOCKED] <= 1'b1;
                            state <= CHECK_SLEW;
                            check_step <= '0;
                            target_offset <= '0;
                            settle_count <= '0;
                        end
                        if (window_end && misaligned)
                            flags[EDGE_MISALIGNED] <= 1'b1;
                    end

                    // Move the data slice, seed the checker and let the pipeline fill
                    CHECK_SLEW: begin
                        if (check_offset == target_offset && synced) begin
                            if (settle_count == 4'(SETTLE_WORDS)) begin
                                if (check_step == 2'd3)
                                    state <= READY;
                                else
                                    state <= CHECK_RUN;
                            end else begin
                                settle_count <= settle_count + 4'd1;
                            end
                        end
                    end

                    // Count errors at one phase; an error ends the attempt at once
                    CHECK_RUN: begin
                        if (attempt_failed) begin
                            state <= CHECK_LOCK;
                            target_offset <= '0;
                            if (check_attempts != 16'hffff)
                                check_attempts <= check_attempts + 16'd1;
                        end else if (window_end) begin
                            state <= CHECK_SLEW;
                            settle_count <= '0;
                            check_step <= check_step + 2'd1;
                            case (check_step)
                                2'd0: target_offset <= CHECK_STEP;
                                2'd1: target_offset <= -CHECK_STEP;
                                default: target_offset <= '0;
                            endcase
                        end
                        if (window_end && misaligned)
                            flags[EDGE_MISALIGNED] <= 1'b1;
                    end

                    READY: begin
                        flags[READY_REACHED] <= 1'b1;
                        video_active <= video_request;
                    end

                    default: ;
                endcase

                // Only the lock-check time-out raises beyond_reach
                if ((state == CHECK_LOCK || state == CHECK_SLEW || state == CHECK_RUN) && timed_out) begin
                    flags[CHECK_TIMEOUT] <= 1'b1;
                    state <= FAIL;
                    target_offset <= '0;
                end
            end
        end
    end

    // Slew the check offset one code a word
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            check_offset <= '0;
        else if (check_offset < target_offset)
            check_offset <= check_offset + 7'sd1;
        else if (check_offset > target_offset)
            check_offset <= check_offset - 7'sd1;
    end

    // Drive the blocks from the state
    always_comb begin
        adapt_load = (state == RESET) && run;
        adapt_run = (state == ADAPT);
        cdr_run = (state != RESET) && (state != FAIL);
        check_enable = (state == CHECK_SLEW || state == CHECK_RUN || (state == READY && !video_active));
        cdr_locked = (state == CHECK_SLEW || state == CHECK_RUN || state == READY);
        ready = (state == READY);
        beyond_reach = (state == FAIL);
        case (state)
            RESET: state_code = 3'd0;
            OFFSET: state_code = 3'd1;
            ADAPT: state_code = 3'd2;
            LOCK: state_code = 3'd3;
            CHECK_LOCK, CHECK_SLEW, CHECK_RUN: state_code = 3'd4;
            READY: state_code = 3'd5;
            default: state_code = 3'd6;
        endcase
    end

endmodule

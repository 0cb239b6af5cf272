`timescale 1ps/1ps
// Receive lane logic

module rx_logic (
    input  logic        clk_half,
    input  logic        rst,
    input  logic [3:0]  d0,
    input  logic [3:0]  d180,
    input  logic [3:0]  e90,
    input  logic [3:0]  e270,
    input  logic        det_hp,
    input  logic        det_lp,
    output logic        det_swap,
    output logic        det_az,
    output logic        det_clk,
    output logic [4:0]  ctle_code,
    output logic [30:0] ctle_therm,
    output logic [2:0]  swing_code,
    output logic [6:0]  pi_code,
    output logic [31:0] pi_therm_data,
    output logic [31:0] pi_therm_edge,
    output logic        pi_sign_i_data,
    output logic        pi_sign_q_data,
    output logic        pi_sign_i_edge,
    output logic        pi_sign_q_edge,
    output logic        clk_word,
    output logic [15:0] data_word,
    output logic [15:0] edge_word,
    output logic        ready,
    output logic        beyond_reach,
    input  logic [5:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata
);

    logic [1:0] half_sync, word_sync;
    logic       rst_half, rst_word;

    // Release reset on each clock, assert it at once
    always_ff @(posedge clk_half or posedge rst) begin
        if (rst)
            half_sync <= 2'b11;
        else
            half_sync <= {half_sync[0], 1'b0};
    end
    assign rst_half = half_sync[1];

    always_ff @(posedge clk_word or posedge rst) begin
        if (rst)
            word_sync <= 2'b11;
        else
            word_sync <= {word_sync[0], 1'b0};
    end
    assign rst_word = word_sync[1];

    rx_word word (
        .clk_half, .rst_half, .d0, .d180, .e90, .e270, .clk_word, .data_word, .edge_word
    );

    // Register block wiring
    logic              run, use_prbs31, video_request, skip_adapt, scan_start, reseed;
    logic              ctle_override, swing_override, pi_override;
    logic [4:0]        ctle_override_code, ctle_start;
    logic [2:0]        swing_override_code, swing_start;
    logic [6:0]        pi_override_code;
    logic [3:0]        proportional_shift, integral_shift;
    logic [15:0]       phase_words, offset_words, adapt_timeout, lock_timeout, check_timeout;
    logic [15:0]       scan_words, adapt_words, check_attempts;
    logic [7:0]        transition_floor, flags, flags_clear;
    logic [5:0]        scan_limit, scan_late_reach, scan_early_reach;
    logic [15:0]       scan_late_errors, scan_early_errors;

    // Block status wiring
    logic              adapt_load, adapt_run, adapt_done, cdr_run, check_enable, cdr_locked, video_active;
    logic              ctle_settled, swing_settled, ctle_pinned, swing_pinned;
    logic              synced, scan_busy, scan_done;
    logic [2:0]        state_code;
    logic [4:0]        errors, transitions, equal_pairs, edge_mismatches;
    logic              early_vote, late_vote;
    logic signed [11:0] integrator;
    logic signed [6:0] check_offset, scan_offset, data_offset;
    logic [6:0]        edge_code, lock_code;

    rx_regs regs (
        .clk(clk_word), .rst(rst_word), .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
        .run, .use_prbs31, .video_request, .skip_adapt, .scan_start, .reseed,
        .ctle_override, .ctle_override_code, .swing_override, .swing_override_code,
        .pi_override, .pi_override_code, .proportional_shift, .integral_shift,
        .phase_words, .offset_words, .adapt_timeout, .lock_timeout, .check_timeout,
        .transition_floor, .ctle_start, .swing_start, .scan_limit, .scan_words, .flags_clear,
        .state_code, .ready, .beyond_reach, .cdr_locked, .synced, .video_active,
        .ctle_settled, .swing_settled, .ctle_pinned, .swing_pinned, .scan_busy, .scan_done, .flags,
        .scan_late_reach, .scan_early_reach, .scan_late_errors, .scan_early_errors,
        .count_errors(ready && !video_active && !scan_busy), .errors, .adapt_words, .check_attempts,
        .ctle_code, .swing_code, .data_code(pi_code), .lock_code, .integrator
    );

    rx_sequencer bring_up (
        .clk(clk_word), .rst(rst_word), .run, .skip_adapt, .video_request,
        .offset_words, .adapt_timeout, .lock_timeout, .check_timeout, .transition_floor,
        .adapt_done, .early_vote, .late_vote, .transitions, .equal_pairs, .edge_mismatches,
        .integrator, .synced, .errors, .flags_clear,
        .adapt_load, .adapt_run, .cdr_run, .check_enable, .check_offset, .state_code,
        .cdr_locked, .ready, .beyond_reach, .video_active, .flags, .adapt_words, .check_attempts
    );

    rx_adapt adapt (
        .clk(clk_word), .rst(rst_word), .load(adapt_load), .adapt_run, .ctle_start, .swing_start,
        .phase_words, .det_hp, .det_lp, .ctle_override, .ctle_override_code,
        .swing_override, .swing_override_code, .det_swap, .det_az, .det_clk, .ctle_code, .ctle_therm,
        .swing_code, .ctle_settled, .swing_settled, .ctle_pinned, .swing_pinned, .adapt_done
    );

    // The eye scan owns the data slice once ready, the sequencer before
    assign data_offset = ready ? scan_offset : check_offset;

    rx_cdr cdr (
        .clk(clk_word), .rst(rst_word), .data_word, .edge_word, .loop_run(cdr_run),
        .code_override(pi_override), .override_code(pi_override_code),
        .proportional_shift, .integral_shift, .data_offset,
        .data_code(pi_code), .edge_code, .lock_code, .integrator, .early_vote, .late_vote,
        .transitions, .equal_pairs, .edge_mismatches
    );

    rx_prbs prbs_check (
        .clk(clk_word), .rst(rst_word), .check_enable, .use_prbs31, .reseed, .data_word,
        .synced, .errors
    );

    rx_eyescan eyescan (
        .clk(clk_word), .rst(rst_word), .scan_start, .scan_allowed(ready && !video_active),
        .max_offset(scan_limit), .dwell_words(scan_words), .errors, .scan_offset, .scan_busy, .scan_done,
        .late_reach(scan_late_reach), .early_reach(scan_early_reach),
        .late_errors(scan_late_errors), .early_errors(scan_early_errors)
    );

    rx_pi_encode data_slice (
        .code(pi_code), .therm(pi_therm_data), .sign_i(pi_sign_i_data), .sign_q(pi_sign_q_data)
    );

    rx_pi_encode edge_slice (
        .code(edge_code), .therm(pi_therm_edge), .sign_i(pi_sign_i_edge), .sign_q(pi_sign_q_edge)
    );

endmodule

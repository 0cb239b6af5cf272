`timescale 1ps/1ps
// Eye scan on the data slice

module rx_eyescan (
    input  logic              clk,
    input  logic              rst,
    input  logic              scan_start,
    input  logic              scan_allowed,
    input  logic [5:0]        max_offset,
    input  logic [15:0]       dwell_words,
    input  logic [4:0]        errors,
    output logic signed [6:0] scan_offset,
    output logic              scan_busy,
    output logic              scan_done,
    output logic [5:0]        late_reach,
    output logic [5:0]        early_reach,
    output logic [15:0]       late_errors,
    output logic [15:0]       early_errors
);

    typedef enum logic [2:0] {IDLE, DWELL, STEP, RETURN} scan_state_t;

    scan_state_t scan_state;
    logic        going_late;
    logic [15:0] dwell_count;
    logic [20:0] error_sum, error_total;
    logic [5:0]  reach;
    logic        too_many, at_limit;

    // Stop stepping out once the error rate passes 1e-2, that is 25 errors against 4 words
    always_comb begin
        error_total = error_sum + 21'(errors);
        too_many = (error_total * 21'd25) > ({5'd0, dwell_words} * 21'd4);
        at_limit = reach >= max_offset;
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            scan_state <= IDLE;
            going_late <= 1'b1;
            dwell_count <= '0;
            error_sum <= '0;
            reach <= '0;
            scan_offset <= '0;
            scan_done <= 1'b0;
            late_reach <= '0;
            early_reach <= '0;
            late_errors <= '0;
            early_errors <= '0;
        end else if (!scan_allowed) begin
            scan_state <= IDLE;
            scan_offset <= '0;
            reach <= '0;
        end else begin
            case (scan_state)
                IDLE: begin
                    if (scan_start) begin
                        scan_state <= DWELL;
                        going_late <= 1'b1;
                        dwell_count <= '0;
                        error_sum <= '0;
                        reach <= '0;
                        scan_done <= 1'b0;
                    end
                end

                // Count errors for the set number of words
                DWELL: begin
                    if (dwell_count + 16'd1 >= dwell_words) begin
                        dwell_count <= '0;
                        error_sum <= '0;
                        if (too_many || at_limit) begin
                            scan_state <= RETURN;
                            if (going_late) begin
                                late_reach <= reach;
                                late_errors <= error_total > 21'hffff ? 16'hffff : error_total[15:0];
                            end else begin
                                early_reach <= reach;
                                early_errors <= error_total > 21'hffff ? 16'hffff : error_total[15:0];
                            end
                        end else begin
                            scan_state <= STEP;
                        end
                    end else begin
                        dwell_count <= dwell_count + 16'd1;
                        error_sum <= error_total;
                    end
                end

                // Step out one code
                STEP: begin
                    reach <= reach + 6'd1;
                    scan_offset <= going_late ? scan_offset + 7'sd1 : scan_offset - 7'sd1;
                    scan_state <= DWELL;
                end

                // Walk back one code a word, then scan the other side
                RETURN: begin
                    if (reach == 6'd0) begin
                        if (going_late) begin
                            going_late <= 1'b0;
                            scan_state <= STEP;
                        end else begin
                            scan_state <= IDLE;
                            scan_done <= 1'b1;
                        end
                    end else begin
                        reach <= reach - 6'd1;
                        scan_offset <= going_late ? scan_offset - 7'sd1 : scan_offset + 7'sd1;
                    end
                end

                default: scan_state <= IDLE;
            endcase
        end
    end

    assign scan_busy = (scan_state != IDLE);

endmodule

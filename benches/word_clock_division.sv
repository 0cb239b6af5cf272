`timescale 1ps/1ps
// Word clock division of the logic

module word_clock_division;

    localparam int HALF_CYCLES = 64;
    localparam int WORD_EDGES = 8;

    logic clk_half = 1'b0;
    logic rst = 1'b1;
    logic clk_word;

    rx_logic logic_under_test (
        .clk_half, .rst,
        .d0(4'd0), .d180(4'd0), .e90(4'd0), .e270(4'd0), .det_hp(1'b0), .det_lp(1'b0),
        .reg_addr(6'd0), .reg_write(1'b0), .reg_wdata(16'd0),
        .det_swap(), .det_az(), .det_clk(), .ctle_code(), .ctle_therm(), .swing_code(), .pi_code(),
        .pi_therm_data(), .pi_therm_edge(), .pi_sign_i_data(), .pi_sign_q_data(),
        .pi_sign_i_edge(), .pi_sign_q_edge(), .clk_word, .data_word(), .edge_word(),
        .ready(), .beyond_reach(), .reg_rdata()
    );

    always #333 clk_half = ~clk_half;

    // Count clk_half rising edges, and note the count at each rising word clock edge
    int half_edges = 0;
    int word_edges = 0;
    int last_count = -1;
    int division = -1;
    bit steady = 1'b1;

    always @(posedge clk_half) half_edges++;

    always @(posedge clk_word) begin
        if (!rst) begin
            if (last_count >= 0) begin
                if (division < 0)
                    division = half_edges - last_count;
                else if (half_edges - last_count != division)
                    steady = 1'b0;
            end
            last_count = half_edges;
            word_edges++;
        end
    end

    initial begin
        repeat (4) @(negedge clk_half);
        rst = 1'b0;
        repeat (HALF_CYCLES) @(negedge clk_half);
        $display("word_clock_division: %0d word clock edges in %0d clk_half cycles", word_edges, HALF_CYCLES);
        if (word_edges < WORD_EDGES || division < 1 || !steady)
            $display("word_clock_division: no steady division");
        else
            $display("word_clock_division: clk_half cycles per word clock cycle %0d", division);
        $finish;
    end

endmodule

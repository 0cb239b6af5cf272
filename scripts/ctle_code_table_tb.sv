`timescale 1ps/1ps
// CTLE code table testbench

module ctle_code_table_tb;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        ctle_override = 1'b0;
    logic [4:0]  ctle_override_code = 5'd0;
    logic [4:0]  ctle_code;
    logic [30:0] ctle_therm;

    rx_adapt adapt (
        .clk, .rst, .load(1'b0), .adapt_run(1'b0), .ctle_start(5'd0), .swing_start(3'd0), .phase_words(16'd4),
        .det_hp(1'b0), .det_lp(1'b0), .ctle_override, .ctle_override_code, .swing_override(1'b0),
        .swing_override_code(3'd0), .det_swap(), .det_az(), .det_clk(), .ctle_code, .ctle_therm, .swing_code(),
        .ctle_settled(), .swing_settled(), .ctle_pinned(), .swing_pinned(), .adapt_done()
    );

    always #666 clk = ~clk;

    // Print the code and its lines, therm30 first
    task automatic show();
        $display("code %0d lines %b", ctle_code, ctle_therm);
    endtask

    initial begin
        // Lines held in reset
        repeat (2) @(posedge clk);
        #1 show();
        rst = 1'b0;

        // Slew from code 0 to 31 and back through the override, one step a word
        ctle_override = 1'b1;
        ctle_override_code = 5'd31;
        repeat (33) begin
            @(posedge clk);
            #1 show();
        end
        ctle_override_code = 5'd0;
        repeat (33) begin
            @(posedge clk);
            #1 show();
        end
        $finish;
    end

endmodule

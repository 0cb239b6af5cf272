`timescale 1ps/1ps
// Bang-bang clock recovery

module rx_cdr (
    input  logic               clk,
    input  logic               rst,
    input  logic [15:0]        data_word,
    input  logic [15:0]        edge_word,
    input  logic               loop_run,
    input  logic               code_override,
    input  logic [6:0]         override_code,
    input  logic [3:0]         proportional_shift,
    input  logic [3:0]         integral_shift,
    input  logic signed [6:0]  data_offset,
    output logic [6:0]         data_code,
    output logic [6:0]         edge_code,
    output logic [6:0]         lock_code,
    output logic signed [11:0] integrator,
    output logic               early_vote,
    output logic               late_vote,
    output logic [4:0]         transitions,
    output logic [4:0]         equal_pairs,
    output logic [4:0]         edge_mismatches
);

    localparam int FRACTION = 10;
    localparam logic signed [17:0] ONE_CODE = 18'sd1 <<< FRACTION;

    logic        last_data, last_edge;
    logic [16:0] data_bits;
    logic [15:0] edge_bits, flips, edge_differs;
    logic [4:0]  early_count, late_count;
    logic [4:0]  early_now, late_now, transitions_now, equal_now, mismatch_now;

    // Pair every edge bit with the data bits on either side of it
    assign data_bits = {data_word, last_data};
    assign edge_bits = {edge_word[14:0], last_edge};
    assign flips = data_bits[16:1] ^ data_bits[15:0];
    assign edge_differs = edge_bits ^ data_bits[15:0];
    assign early_now = 5'($countones(flips & ~edge_differs));
    assign late_now = 5'($countones(flips & edge_differs));
    assign transitions_now = 5'($countones(flips));
    assign equal_now = 5'($countones(~flips));
    assign mismatch_now = 5'($countones(~flips & edge_differs));

    // Register the detector counts
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            last_data <= 1'b0;
            last_edge <= 1'b0;
            early_count <= '0;
            late_count <= '0;
            transitions <= '0;
            equal_pairs <= '0;
            edge_mismatches <= '0;
        end else begin
            last_data <= data_word[15];
            last_edge <= edge_word[15];
            early_count <= early_now;
            late_count <= late_now;
            transitions <= transitions_now;
            equal_pairs <= equal_now;
            edge_mismatches <= mismatch_now;
        end
    end

    logic signed [1:0]  vote;
    logic signed [17:0] proportional_step, integral_step, integrator_next, step;
    logic [16:0]        phase;
    logic [6:0]         data_target, edge_target;
    logic [6:0]         data_gap, edge_gap;

    // Early votes ask for a later clock, so a higher code
    always_comb begin
        if (early_count > late_count)
            vote = 2'sd1;
        else if (late_count > early_count)
            vote = -2'sd1;
        else
            vote = 2'sd0;

        proportional_step = ONE_CODE >> proportional_shift;
        integral_step = ONE_CODE >> integral_shift;
        if (vote < 0) begin
            proportional_step = -proportional_step;
            integral_step = -integral_step;
        end else if (vote == 0) begin
            proportional_step = '0;
            integral_step = '0;
        end

        // Hold the integrator inside one code a word
        integrator_next = 18'(integrator) + integral_step;
        if (integrator_next > ONE_CODE)
            integrator_next = ONE_CODE;
        else if (integrator_next < -ONE_CODE)
            integrator_next = -ONE_CODE;

        // Limit the phase to one code step a word
        step = integrator_next + proportional_step;
        if (step > ONE_CODE)
            step = ONE_CODE;
        else if (step < -ONE_CODE)
            step = -ONE_CODE;
    end

    // Run the loop
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            phase <= '0;
            integrator <= '0;
            early_vote <= 1'b0;
            late_vote <= 1'b0;
        end else begin
            early_vote <= loop_run && (vote > 0);
            late_vote <= loop_run && (vote < 0);
            if (code_override) begin
                phase <= {override_code, {FRACTION{1'b0}}};
            end else if (loop_run) begin
                integrator <= 12'(integrator_next);
                phase <= phase + 17'(step);
            end
        end
    end

    // Slew both slices toward their targets, one code a word at most
    always_comb begin
        lock_code = phase[16:FRACTION];
        data_target = lock_code + data_offset;
        edge_target = lock_code + 7'd32;
        data_gap = data_target - data_code;
        edge_gap = edge_target - edge_code;
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            data_code <= 7'd0;
            edge_code <= 7'd32;
        end else begin
            if (data_gap != 0)
                data_code <= data_gap[6] ? data_code - 7'd1 : data_code + 7'd1;
            if (edge_gap != 0)
                edge_code <= edge_gap[6] ? edge_code - 7'd1 : edge_code + 7'd1;
        end
    end

endmodule

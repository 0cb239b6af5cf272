`timescale 1ps/1ps
// Cosimulation wrapper of rx_logic

module cosim_top (
    input  logic        clk_half,
    input  logic        rst,
    input  logic [31:0] stream,
    input  logic        det_hp,
    input  logic        det_lp,
    input  logic [5:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic        word_strobe,
    output logic [57:0] observe
);

    logic [3:0]  d0, d180, e90, e270;
    logic        det_swap, det_az, det_clk, clk_word, ready, beyond_reach;
    logic [4:0]  ctle_code;
    logic [30:0] ctle_therm;
    logic [2:0]  swing_code;
    logic [6:0]  pi_code, edge_code;
    logic [31:0] pi_therm_data, pi_therm_edge;
    logic        pi_sign_i_data, pi_sign_q_data, pi_sign_i_edge, pi_sign_q_edge;
    logic [15:0] data_word, edge_word, reg_rdata;
    logic [5:0]  edge_units;
    logic [1:0]  edge_quadrant;

    rx_logic lane (.*);

    // The strobe rises on the falling edge after the word clock rises, once a word. The demux outputs
    // change on falling edges, so the first cycle of the stream is shown until the next falling edge.
    always_ff @(negedge clk_half)
        word_strobe <= clk_word;

    always_comb begin
        if (word_strobe)
            {e270, e90, d180, d0} = stream[15:0];
        else
            {e270, e90, d180, d0} = stream[31:16];
    end

    // Read the edge slice code back from its thermometer and signs
    always_comb begin
        edge_units = 6'($countones(pi_therm_edge));
        case ({pi_sign_i_edge, pi_sign_q_edge})
            2'b00: edge_quadrant = 2'd0;
            2'b10: edge_quadrant = 2'd1;
            2'b11: edge_quadrant = 2'd2;
            default: edge_quadrant = 2'd3;
        endcase
        edge_code = {edge_quadrant, 5'd0} + (edge_quadrant[0] ? 7'd32 - 7'(edge_units) : 7'(edge_units));
    end

    assign observe = {ctle_therm, edge_code, det_clk, det_az, det_swap, ready, beyond_reach, pi_code, swing_code,
                      ctle_code};

endmodule

`timescale 1ps/1ps
// PRBS7 and PRBS31 checker

module rx_prbs (
    input  logic        clk,
    input  logic        rst,
    input  logic        check_enable,
    input  logic        use_prbs31,
    input  logic        reseed,
    input  logic [15:0] data_word,
    output logic        synced,
    output logic [4:0]  errors
);

    localparam logic [4:0] LOSS_ERRORS = 5'd8;

    logic [30:0] history, history_next;
    logic [15:0] predicted31, predicted, received, predicted_reversed;
    // Split the PRBS7 prediction per bit for Verilator. Its higher bits read its lower ones, which older releases
    // take for a combinational loop on the whole vector.
    logic [15:0] predicted7 /* verilator split_var */;
    logic [5:0]  seeded, seeded_next;
    logic [4:0]  errors_next;
    logic        seed_ready;

    // Predict the word from the history, newest history bit at index 0
    for (genvar k = 0; k < 16; k++) begin : predict
        if (k < 6) begin : from_history
            assign predicted7[k] = history[6 - k] ^ history[5 - k];
        end else if (k == 6) begin : from_both
            assign predicted7[k] = history[0] ^ predicted7[0];
        end else begin : from_predicted
            assign predicted7[k] = predicted7[k - 7] ^ predicted7[k - 6];
        end
        assign predicted31[k] = history[30 - k] ^ history[27 - k];
        assign received[15 - k] = data_word[k];
        assign predicted_reversed[15 - k] = predicted[k];
    end

    // Seed from the data, then run on the own generator so that an error is counted once
    assign predicted = use_prbs31 ? predicted31 : predicted7;
    assign errors_next = 5'($countones(predicted ^ data_word));
    assign history_next = synced ? {history[14:0], predicted_reversed} : {history[14:0], received};
    assign seeded_next = (seeded > 6'd47) ? 6'd63 : seeded + 6'd16;

    // Reject an all-zero seed, the lock-up state of both polynomials
    assign seed_ready = use_prbs31 ? (seeded_next >= 6'd31) && (history_next != '0)
                                   : (seeded_next >= 6'd7) && (history_next[6:0] != '0);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            history <= '0;
            seeded <= '0;
            synced <= 1'b0;
            errors <= '0;
        end else if (!check_enable || reseed) begin
            history <= '0;
            seeded <= '0;
            synced <= 1'b0;
            errors <= '0;
        end else begin
            history <= history_next;
            errors <= synced ? errors_next : 5'd0;
            // Seed again after a burst that means the generator lost the data
            if (synced)
                synced <= (errors_next < LOSS_ERRORS);
            else
                synced <= seed_ready;
            seeded <= (synced && errors_next < LOSS_ERRORS) ? seeded : (synced ? 6'd0 : seeded_next);
        end
    end

endmodule

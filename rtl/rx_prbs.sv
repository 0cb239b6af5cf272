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
    logic [5:0]  seeded, seeded_next;
    logic [4:0]  errors_next;
    logic        predicted;
    logic        seed_ready;

    // Seed from the data, then run on the own generator so that an error is counted once
    always_comb begin
        history_next = history;
        seeded_next = seeded;
        errors_next = '0;
        for (int k = 0; k < 16; k++) begin
            predicted = use_prbs31 ? (history_next[30] ^ history_next[27])
                                   : (history_next[6] ^ history_next[5]);
            if (synced) begin
                if (data_word[k] != predicted)
                    errors_next++;
                history_next = {history_next[29:0], predicted};
            end else begin
                history_next = {history_next[29:0], data_word[k]};
                if (seeded_next != 6'd63)
                    seeded_next++;
            end
        end

        // Reject an all-zero seed, the lock-up state of both polynomials
        if (use_prbs31)
            seed_ready = (seeded_next >= 6'd31) && (history_next != '0);
        else
            seed_ready = (seeded_next >= 6'd7) && (history_next[6:0] != '0);
    end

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

`timescale 1ps/1ps
// Interpolator code encoder

module rx_pi_encode (
    input  logic [6:0]  code,
    output logic [31:0] therm,
    output logic        sign_i,
    output logic        sign_q
);

    logic [1:0] quadrant;
    logic [4:0] position;
    logic [5:0] units_on;

    always_comb begin
        quadrant = code[6:5];
        position = code[4:0];

        // Fill in even quadrants, empty odd ones
        if (quadrant[0])
            units_on = 6'd32 - {1'b0, position};
        else
            units_on = {1'b0, position};

        // Invert I in quadrants 1 and 2, Q in 2 and 3
        sign_i = (quadrant == 2'd1) || (quadrant == 2'd2);
        sign_q = quadrant[1];
    end

    for (genvar unit = 0; unit < 32; unit++) begin : units
        assign therm[unit] = (units_on > unit);
    end

endmodule

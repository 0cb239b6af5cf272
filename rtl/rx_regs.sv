`timescale 1ps/1ps
// Register block

module rx_regs (
    input  logic               clk,
    input  logic               rst,
    input  logic [5:0]         reg_addr,
    input  logic               reg_write,
    input  logic [15:0]        reg_wdata,
    output logic [15:0]        reg_rdata,

    // Control
    output logic               run,
    output logic               use_prbs31,
    output logic               video_request,
    output logic               skip_adapt,
    output logic               scan_start,
    output logic               reseed,
    output logic               ctle_override,
    output logic [4:0]         ctle_override_code,
    output logic               swing_override,
    output logic [2:0]         swing_override_code,
    output logic               pi_override,
    output logic [6:0]         pi_override_code,
    output logic [3:0]         proportional_shift,
    output logic [3:0]         integral_shift,
    output logic [15:0]        phase_words,
    output logic [15:0]        offset_words,
    output logic [15:0]        adapt_timeout,
    output logic [15:0]        lock_timeout,
    output logic [15:0]        check_timeout,
    output logic [7:0]         transition_floor,
    output logic [4:0]         ctle_start,
    output logic [2:0]         swing_start,
    output logic [5:0]         scan_limit,
    output logic [15:0]        scan_words,
    output logic [7:0]         flags_clear,

    // Status
    input  logic [2:0]         state_code,
    input  logic               ready,
    input  logic               beyond_reach,
    input  logic               cdr_locked,
    input  logic               synced,
    input  logic               video_active,
    input  logic               ctle_settled,
    input  logic               swing_settled,
    input  logic               ctle_pinned,
    input  logic               swing_pinned,
    input  logic               scan_busy,
    input  logic               scan_done,
    input  logic [7:0]         flags,
    input  logic [5:0]         scan_late_reach,
    input  logic [5:0]         scan_early_reach,
    input  logic [15:0]        scan_late_errors,
    input  logic [15:0]        scan_early_errors,
    input  logic               count_errors,
    input  logic [4:0]         errors,
    input  logic [15:0]        adapt_words,
    input  logic [15:0]        check_attempts,
    input  logic [4:0]         ctle_code,
    input  logic [2:0]         swing_code,
    input  logic [6:0]         data_code,
    input  logic [6:0]         lock_code,
    input  logic signed [11:0] integrator
);

    // Addresses
    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] STATUS = 6'h01;
    localparam logic [5:0] FLAGS = 6'h02;
    localparam logic [5:0] CTLE_OVERRIDE = 6'h03;
    localparam logic [5:0] SWING_OVERRIDE = 6'h04;
    localparam logic [5:0] PI_OVERRIDE = 6'h05;
    localparam logic [5:0] LOOP_GAINS = 6'h06;
    localparam logic [5:0] PHASE_WORDS = 6'h07;
    localparam logic [5:0] OFFSET_WORDS = 6'h08;
    localparam logic [5:0] ADAPT_TIMEOUT = 6'h09;
    localparam logic [5:0] LOCK_TIMEOUT = 6'h0a;
    localparam logic [5:0] CHECK_TIMEOUT = 6'h0b;
    localparam logic [5:0] TRANSITION_FLOOR = 6'h0c;
    localparam logic [5:0] PRESET_14DB = 6'h0d;
    localparam logic [5:0] PRESET_17DB = 6'h0e;
    localparam logic [5:0] SCAN_LIMIT = 6'h0f;
    localparam logic [5:0] SCAN_WORDS = 6'h10;
    localparam logic [5:0] SCAN_LATE = 6'h11;
    localparam logic [5:0] SCAN_EARLY = 6'h12;
    localparam logic [5:0] SCAN_LATE_ERRORS = 6'h13;
    localparam logic [5:0] SCAN_EARLY_ERRORS = 6'h14;
    localparam logic [5:0] ERROR_COUNT = 6'h15;
    localparam logic [5:0] ADAPT_WORDS = 6'h16;
    localparam logic [5:0] CHECK_ATTEMPTS = 6'h17;
    localparam logic [5:0] CODES = 6'h18;
    localparam logic [5:0] INTEGRATOR = 6'h19;
    localparam logic [5:0] LOCK_CODE = 6'h1a;
    localparam logic [5:0] PRESET_SHORT = 6'h1b;
    localparam logic [5:0] CABLE = 6'h1c;
    localparam logic [5:0] SCRATCH = 6'h1f;

    // Cable codes
    localparam logic [1:0] CABLE_14DB = 2'd0;
    localparam logic [1:0] CABLE_17DB = 2'd1;
    localparam logic [1:0] CABLE_SHORT = 2'd2;
    localparam logic [1:0] CABLE_NONE = 2'd3;

    // Each cable's preset resets to the codes that adaptation settles on at tt on the model. With the present
    // CTLE the best eye of the 14 dB and 17 dB cables lies at code 31, the end of the range.
    localparam logic [15:0] PRESET_14DB_RESET = 16'h001f;
    localparam logic [15:0] PRESET_17DB_RESET = 16'h001f;
    localparam logic [15:0] PRESET_SHORT_RESET = 16'h010f;

    logic [15:0] control;
    logic [15:0] ctle_override_reg, swing_override_reg, pi_override_reg, loop_gains;
    logic [15:0] preset14, preset17, preset_short, scan_limit_reg, scratch;
    logic [1:0]  cable;
    logic        cable_unknown;
    logic [15:0] error_count;
    logic [16:0] error_sum;
    logic        write_control;

    // Write the registers
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            control <= 16'h0001;
            ctle_override_reg <= '0;
            swing_override_reg <= '0;
            pi_override_reg <= '0;
            loop_gains <= 16'h00a4;
            phase_words <= 16'd270;
            offset_words <= 16'd4096;
            adapt_timeout <= 16'd32768;
            lock_timeout <= 16'd8192;
            check_timeout <= 16'd49152;
            transition_floor <= 8'd32;
            preset14 <= PRESET_14DB_RESET;
            preset17 <= PRESET_17DB_RESET;
            preset_short <= PRESET_SHORT_RESET;
            cable <= CABLE_14DB;
            cable_unknown <= 1'b0;
            scan_limit_reg <= 16'd40;
            scan_words <= 16'd256;
            scratch <= '0;
        end else if (reg_write) begin
            case (reg_addr)
                CONTROL: control <= reg_wdata & 16'h0017;
                CTLE_OVERRIDE: ctle_override_reg <= reg_wdata & 16'h801f;
                SWING_OVERRIDE: swing_override_reg <= reg_wdata & 16'h8007;
                PI_OVERRIDE: pi_override_reg <= reg_wdata & 16'h807f;
                LOOP_GAINS: loop_gains <= reg_wdata & 16'h00ff;
                PHASE_WORDS: phase_words <= reg_wdata;
                OFFSET_WORDS: offset_words <= reg_wdata;
                ADAPT_TIMEOUT: adapt_timeout <= reg_wdata;
                LOCK_TIMEOUT: lock_timeout <= reg_wdata;
                CHECK_TIMEOUT: check_timeout <= reg_wdata;
                TRANSITION_FLOOR: transition_floor <= reg_wdata[7:0];
                PRESET_14DB: preset14 <= reg_wdata & 16'h071f;
                PRESET_17DB: preset17 <= reg_wdata & 16'h071f;
                PRESET_SHORT: preset_short <= reg_wdata & 16'h071f;

                // Store a value that names no cable as the 14 dB cable, and flag it until a cable is named
                CABLE: begin
                    cable <= (reg_wdata[1:0] == CABLE_NONE) ? CABLE_14DB : reg_wdata[1:0];
                    cable_unknown <= reg_wdata[1:0] == CABLE_NONE;
                end

                SCAN_LIMIT: scan_limit_reg <= reg_wdata & 16'h003f;
                SCAN_WORDS: scan_words <= reg_wdata;
                SCRATCH: scratch <= reg_wdata;
                default: ;
            endcase
        end
    end

    // Decode the control fields
    always_comb begin
        write_control = reg_write && (reg_addr == CONTROL);
        run = control[0];
        use_prbs31 = control[1];
        video_request = control[2];
        skip_adapt = control[4];
        scan_start = write_control && reg_wdata[5];
        reseed = write_control && reg_wdata[6];
        flags_clear = (reg_write && reg_addr == FLAGS) ? reg_wdata[7:0] : 8'd0;
        ctle_override = ctle_override_reg[15];
        ctle_override_code = ctle_override_reg[4:0];
        swing_override = swing_override_reg[15];
        swing_override_code = swing_override_reg[2:0];
        pi_override = pi_override_reg[15];
        pi_override_code = pi_override_reg[6:0];
        proportional_shift = loop_gains[3:0];
        integral_shift = loop_gains[7:4];
        case (cable)
            CABLE_17DB: {swing_start, ctle_start} = {preset17[10:8], preset17[4:0]};
            CABLE_SHORT: {swing_start, ctle_start} = {preset_short[10:8], preset_short[4:0]};
            default: {swing_start, ctle_start} = {preset14[10:8], preset14[4:0]};
        endcase
        scan_limit = scan_limit_reg[5:0];
        error_sum = {1'b0, error_count} + 17'(errors);
    end

    // Count checker errors after ready
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            error_count <= '0;
        else if (reg_write && reg_addr == ERROR_COUNT)
            error_count <= '0;
        else if (count_errors)
            error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
    end

    // Register the read data
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CONTROL: reg_rdata <= control;
                STATUS: reg_rdata <= {1'b0, cable_unknown, scan_done, scan_busy, swing_pinned, ctle_pinned,
                                      swing_settled, ctle_settled, video_active, synced, cdr_locked, beyond_reach,
                                      ready, state_code};
                FLAGS: reg_rdata <= {8'd0, flags};
                CTLE_OVERRIDE: reg_rdata <= ctle_override_reg;
                SWING_OVERRIDE: reg_rdata <= swing_override_reg;
                PI_OVERRIDE: reg_rdata <= pi_override_reg;
                LOOP_GAINS: reg_rdata <= loop_gains;
                PHASE_WORDS: reg_rdata <= phase_words;
                OFFSET_WORDS: reg_rdata <= offset_words;
                ADAPT_TIMEOUT: reg_rdata <= adapt_timeout;
                LOCK_TIMEOUT: reg_rdata <= lock_timeout;
                CHECK_TIMEOUT: reg_rdata <= check_timeout;
                TRANSITION_FLOOR: reg_rdata <= {8'd0, transition_floor};
                PRESET_14DB: reg_rdata <= preset14;
                PRESET_17DB: reg_rdata <= preset17;
                SCAN_LIMIT: reg_rdata <= scan_limit_reg;
                SCAN_WORDS: reg_rdata <= scan_words;
                SCAN_LATE: reg_rdata <= {10'd0, scan_late_reach};
                SCAN_EARLY: reg_rdata <= {10'd0, scan_early_reach};
                SCAN_LATE_ERRORS: reg_rdata <= scan_late_errors;
                SCAN_EARLY_ERRORS: reg_rdata <= scan_early_errors;
                ERROR_COUNT: reg_rdata <= error_count;
                ADAPT_WORDS: reg_rdata <= adapt_words;
                CHECK_ATTEMPTS: reg_rdata <= check_attempts;
                CODES: reg_rdata <= {1'b0, data_code, swing_code, ctle_code};
                INTEGRATOR: reg_rdata <= 16'(integrator);
                LOCK_CODE: reg_rdata <= {9'd0, lock_code};
                PRESET_SHORT: reg_rdata <= preset_short;
                CABLE: reg_rdata <= {14'd0, cable};
                SCRATCH: reg_rdata <= scratch;
                default: reg_rdata <= '0;
            endcase
        end
    end

endmodule

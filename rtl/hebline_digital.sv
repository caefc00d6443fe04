// ----------------------------------------------------------------------
// hebline_digital.sv   Dither, correction and background estimator
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module hebline_digital #(
    parameter logic [4:0] TRIM_RESET = 5'd7
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [6:1]  THERM,
    input  logic [7:0]  BACKEND,
    output logic        DITHER,
    output logic [4:0]  TRIM,
    output logic [11:0] DOUT
);

    // ------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------
    // Coefficients of the typical stage at mid TRIM, r = c1 v + c3 v^3 with
    // c1 = 3.882 and c3 = -11.13 V^-2 (model bench fit at tt). Its series
    // inverse to third order is v = r/c1 - (c3/c1^4) r^3, so w1 = 1/c1 and
    // w3 = -c3/c1^4. Reset scales them to the power-on code by the nominal
    // target ratio of that code against code 16, w1 by its inverse and w3
    // by its inverse cube.
    localparam longint W1_MID = 1106323037;   // 0.257586, LSB 2^-32
    localparam longint W3_MID = 210504047;    // 0.049012, LSB 2^-32

    // Nominal replica target of each code against code 16, LSB 2^-16.
    // rtl/trim_tables.py computes it, and the step tables of the trim
    // sequence, from the divider drawn in cells/ladder.sp, each segment
    // counted as its length plus 1.207 um for its head: geometric, 2.44 %
    // a code, from 0 to 16, and one unit of 50 a code above.
    function automatic longint target_ratio(input logic [4:0] code);
        case (code)
            5'd0:    target_ratio = 44564;     5'd1:    target_ratio = 45652;
            5'd2:    target_ratio = 46767;     5'd3:    target_ratio = 47908;
            5'd4:    target_ratio = 49076;     5'd5:    target_ratio = 50273;
            5'd6:    target_ratio = 51501;     5'd7:    target_ratio = 52758;
            5'd8:    target_ratio = 54045;     5'd9:    target_ratio = 55365;
            5'd10:   target_ratio = 56714;     5'd11:   target_ratio = 58096;
            5'd12:   target_ratio = 59514;     5'd13:   target_ratio = 60964;
            5'd14:   target_ratio = 62451;     5'd15:   target_ratio = 63975;
            5'd16:   target_ratio = 65536;     5'd17:   target_ratio = 66847;
            5'd18:   target_ratio = 68157;     5'd19:   target_ratio = 69468;
            5'd20:   target_ratio = 70779;     5'd21:   target_ratio = 72090;
            5'd22:   target_ratio = 73400;     5'd23:   target_ratio = 74711;
            5'd24:   target_ratio = 76022;     5'd25:   target_ratio = 77332;
            5'd26:   target_ratio = 78643;     5'd27:   target_ratio = 79954;
            5'd28:   target_ratio = 81265;     5'd29:   target_ratio = 82575;
            5'd30:   target_ratio = 83886;     5'd31:   target_ratio = 85197;
        endcase
    endfunction

    localparam longint RESET_RATIO = target_ratio(TRIM_RESET);

    localparam logic signed [33:0] W1_RESET  = 34'(W1_MID * 65536 / RESET_RATIO);
    localparam logic signed [30:0] W3_RESET  = 31'(W3_MID * 65536 / RESET_RATIO * 65536 / RESET_RATIO
                                                   * 65536 / RESET_RATIO);
    localparam logic signed [29:0] M_RESET   = 30'sd22369621;     // 1.302e-3 V^2, LSB 2^-34
    localparam logic        [30:0] LFSR_SEED = 31'h2A5F_C3E1;

    // gain limits on w1 at LSB 2^-15, as 3.9 times the factor
    localparam logic [14:0] W1_FAR_HIGH   = 15'd8002;   // 1.05
    localparam logic [14:0] W1_GAIN_HIGH  = 15'd8278;   // 1.015
    localparam logic [14:0] W1_WALK_HIGH  = 15'd8319;   // 1.01
    localparam logic [14:0] W1_WALK_LOW   = 15'd8487;   // 0.99
    localparam logic [14:0] W1_GAIN_LOW   = 15'd8530;   // 0.985
    localparam logic [14:0] W1_START_LOW  = 15'd8662;   // 0.97
    localparam logic [14:0] W1_FAR_LOW    = 15'd8844;   // 0.95

    // dither step Vr/16, LSB 2^-16
    localparam logic signed [18:0] DITHER_STEP = 19'sd2048;

    // gears, in conversions outside the hold-off since reset
    localparam logic [19:0] GEAR1 = 20'd2048;
    localparam logic [19:0] GEAR2 = 20'd8192;
    localparam logic [19:0] GEAR3 = 20'd16384;
    localparam logic [19:0] GEAR4 = 20'd32768;
    localparam logic [19:0] GEAR5 = 20'd65536;
    localparam logic [19:0] GEAR6 = 20'd131072;
    localparam logic [19:0] GEAR7 = 20'd262144;
    localparam logic [19:0] GEAR8 = 20'd524288;

    // TRIM decides on the mean of w1 over blocks of 2^15 conversions that
    // start at the second gear: once at the first block's end, and at every
    // block's end from the seventh gear on
    localparam logic [19:0] WALK_FROM  = GEAR2;
    localparam logic [19:0] EARLY_LAST = GEAR5;
    localparam logic [19:0] TRIM_FROM  = GEAR7;

    // ------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------
    // RST_N clears every register without a clock, and its release reaches
    // them through two flops, so that the release is a timed path and not
    // a 10 ns bound across some 300 reset pins. The LFSR alone takes RST_N
    // itself, which keeps DITHER's sequence from the first edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------
    // Dither source, x^31 + x^28 + 1
    // ------------------------------------------------------------------
    logic [30:0] lfsr;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) lfsr <= LFSR_SEED;
        else        lfsr <= {lfsr[29:0], lfsr[30] ^ lfsr[27]};

    assign DITHER = lfsr[0];

    // ------------------------------------------------------------------
    // Hold-off
    // ------------------------------------------------------------------
    // EN low clears the wake flops and the counter without a clock, so a
    // sleep with CLK stopped still holds the estimator for 32 conversions.
    logic       wake_n;
    logic [1:0] wake_sync;
    logic [5:0] hold_count;
    logic       adapt;
    logic [4:0] trim_phase;
    logic       trim_busy, trim_step_now, trim_apply;

    assign wake_n = reset_n & EN;
    assign adapt  = hold_count[5];

    always_ff @(posedge CLK or negedge wake_n)
        if (!wake_n) wake_sync <= 2'b00;
        else         wake_sync <= {wake_sync[0], 1'b1};

    always_ff @(posedge CLK or negedge wake_n)
        if (!wake_n)                            hold_count <= 6'd0;
        else if (trim_apply && hold_count > 16) hold_count <= 6'd16;
        else if (wake_sync[1] && !adapt)        hold_count <= hold_count + 6'd1;

    // ------------------------------------------------------------------
    // Gears
    // ------------------------------------------------------------------
    // steps 2^(gain_shift - 16) and 2^(cubic_shift - 4), registered
    // because they change only at a gear boundary
    logic [19:0] gear_count;
    logic        last_gear;
    logic [3:0]  gain_shift;
    logic [2:0]  cubic_shift;

    assign last_gear = gear_count == GEAR8;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)                 gear_count <= 20'd0;
        else if (adapt && !last_gear) gear_count <= gear_count + 20'd1;

    always_ff @(posedge CLK)
        if (gear_count < GEAR1)      begin gain_shift <= 4'd8; cubic_shift <= 3'd7; end
        else if (gear_count < GEAR2) begin gain_shift <= 4'd8; cubic_shift <= 3'd6; end
        else if (gear_count < GEAR3) begin gain_shift <= 4'd7; cubic_shift <= 3'd5; end
        else if (gear_count < GEAR4) begin gain_shift <= 4'd6; cubic_shift <= 3'd4; end
        else if (gear_count < GEAR5) begin gain_shift <= 4'd5; cubic_shift <= 3'd4; end
        else if (gear_count < GEAR6) begin gain_shift <= 4'd4; cubic_shift <= 3'd3; end
        else if (gear_count < GEAR7) begin gain_shift <= 4'd3; cubic_shift <= 3'd3; end
        else if (!last_gear)         begin gain_shift <= 4'd2; cubic_shift <= 3'd2; end
        else                         begin gain_shift <= 4'd1; cubic_shift <= 3'd1; end

    // ------------------------------------------------------------------
    // Capture
    // ------------------------------------------------------------------
    // Stage code and applied dither at the rising edge, inside the
    // decisions' valid window, then held beside the backend code of the
    // same conversion one edge later.
    logic signed [2:0]  code_q, code_held;
    logic               dither_up_q, dither_up_held, end_code_q, end_code_held;
    logic [7:0]         backend_q;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            code_q         <= 3'sd0;
            dither_up_q    <= 1'b1;
            end_code_q     <= 1'b1;
            code_held      <= 3'sd0;
            dither_up_held <= 1'b1;
            end_code_held  <= 1'b1;
            backend_q      <= 8'd128;
        end else begin
            code_q         <= $signed(3'(THERM[1]) + 3'(THERM[2]) + 3'(THERM[3])
                                    + 3'(THERM[4]) + 3'(THERM[5]) + 3'(THERM[6]) - 3'd3);
            dither_up_q    <= !THERM[1] || (!THERM[6] && DITHER);
            end_code_q     <= !THERM[1] || THERM[6];
            code_held      <= code_q;
            dither_up_held <= dither_up_q;
            end_code_held  <= end_code_q;
            backend_q      <= BACKEND;
        end

    // ------------------------------------------------------------------
    // Correction and estimator
    // ------------------------------------------------------------------
    // Three register stages, each under half the period at the slow
    // Liberty: y from the backend code, then DOUT and the correlation
    // terms, then the accumulators. The loops hold through a trim step,
    // so only the first stage must see the scaled weights in time. The
    // correlation registers have no reset, because nothing reads them
    // before the hold-off ends.
    logic signed [33:0] w1_acc;
    logic signed [30:0] w3_acc;
    logic signed [29:0] m_acc;
    logic        [14:0] w1;
    logic signed [10:0] w3;
    logic [1151:0]      cube_table;

    assign w1 = w1_acc[31:17];
    assign w3 = w3_acc[30:20];

    // |r|^3 at LSB 2^-12, truncated as a product of |rho|^2/64 and |rho|
    for (genvar i = 0; i < 128; i++) begin : cube_rom
        localparam int RHO = 2 * i + 1;
        assign cube_table[9*i +: 9] = 9'((((RHO * RHO) >> 6) * RHO) >> 9);
    end

    logic [26:0]        product1;
    logic signed [23:0] product3;
    logic               move_down;

    // stage 1 registers
    logic signed [18:0] y_q;
    logic signed [2:0]  code_y;
    logic               dither_up_y, end_code_y;

    // stage 2 registers
    logic [8:0]         x_mag_q;
    logic               x_flip_q, end_code_x;
    logic signed [10:0] weight_q;
    logic signed [18:0] gain_error_q;
    logic signed [21:0] cubic_part_q;

    // y at LSB 2^-16 from w1 (2^-15) |rho| (2^-9) and w3 (2^-12) |r|^3 (2^-12).
    // r = rho/512 with rho = 2 code - 255, odd and never zero, so the
    // terms are formed on |rho| and take its sign at the end.
    always_ff @(posedge CLK or negedge reset_n) begin : stage1
        logic               negative;
        logic [6:0]         rho_index;
        logic [8:0]         cube;
        logic [22:0]        linear_term;
        logic signed [19:0] cubic_term;
        logic signed [24:0] y_sum;
        logic signed [18:0] y;

        if (!reset_n) begin
            y_q         <= 19'sd0;
            code_y      <= 3'sd0;
            dither_up_y <= 1'b1;
            end_code_y  <= 1'b1;
        end else begin
            negative    = !backend_q[7];
            rho_index   = negative ? ~backend_q[6:0] : backend_q[6:0];
            cube        = cube_table[9*rho_index +: 9];
            linear_term = w1 * {rho_index, 1'b1};
            cubic_term  = w3 * $signed({1'b0, cube});
            y_sum       = $signed({2'b00, linear_term}) + cubic_term + 25'sd128;
            y           = 19'(y_sum >>> 8);
            y_q         <= negative ? -y : y;
            code_y      <= code_held;
            dither_up_y <= dither_up_held;
            end_code_y  <= end_code_held;
        end
    end

    // output, LSB 2^-12 V, rounded half up and saturated
    always_ff @(posedge CLK or negedge reset_n) begin : output_stage
        logic signed [18:0] x;
        logic signed [15:0] dout_wide;

        if (!reset_n) begin
            DOUT <= 12'd0;
        end else begin
            x         = dither_up_y ? y_q - DITHER_STEP : y_q + DITHER_STEP;
            dout_wide = code_y * 16'sd512 + 16'((x + 19'sd8) >>> 4);
            if (dout_wide > 16'sd2047)       DOUT <= 12'h7FF;
            else if (dout_wide < -16'sd2048) DOUT <= 12'h800;
            else                             DOUT <= dout_wide[11:0];
        end
    end

    always_ff @(posedge CLK) begin : stage2
        logic               x_negative;
        logic [8:0]         x_mag;
        logic signed [18:0] x, x_shifted, gain_error;
        logic [17:0]        x_sq;
        logic signed [20:0] weight_wide;
        logic signed [10:0] weight;
        logic signed [28:0] gain_leak;

        x = dither_up_y ? y_q - DITHER_STEP : y_q + DITHER_STEP;

        // gain error t y - Vr/16
        gain_error = (dither_up_y ? y_q : -y_q) - DITHER_STEP;

        // weight x^2 - m at LSB 2^-16, |x| at LSB 2^-12 clamped to 0.125 V
        x_shifted   = x >>> 4;
        x_negative  = x_shifted < 0;
        x_mag       = x_shifted > 19'sd511 || x_shifted < -19'sd511 ? 9'd511 :
                      x_negative ? 9'(-x_shifted) : x_shifted[8:0];
        x_sq        = x_mag * x_mag;
        weight_wide = ($signed({3'b000, x_sq}) - $signed(m_acc[29:10])) >>> 8;
        weight      = weight_wide > 21'sd1023  ? 11'sd1023 :
                      weight_wide < -21'sd1023 ? -11'sd1023 : weight_wide[10:0];

        // A gain error e leaves e t Vr/16 in x, so the weight correlates
        // with t x and the cubic error gains 2 m (t y - Vr/16) on average.
        // That term is taken out with m at LSB 2^-16, because the gain
        // loop's own wander would otherwise drag w3 by many times its value.
        gain_leak    = gain_error * $signed({1'b0, m_acc[27:18]});

        x_mag_q      <= x_mag;
        x_flip_q     <= dither_up_y == x_negative;
        end_code_x   <= end_code_y;
        weight_q     <= weight;
        gain_error_q <= gain_error;
        cubic_part_q <= (22'(weight) <<< 7) - 22'(gain_leak >>> 3);
    end

    always_ff @(posedge CLK or negedge reset_n) begin : stage3
        logic signed [19:0] x_weight;
        logic signed [21:0] cubic_error;
        logic signed [34:0] w1_sum, w1_step;
        logic signed [31:0] w3_sum, w3_step;
        logic               learn, subtract;

        if (!reset_n) begin
            w1_acc <= W1_RESET;
            w3_acc <= W3_RESET;
            m_acc  <= M_RESET;
        end else begin
            // cubic error t y weight = t x weight + (Vr/16) weight, LSB 2^-28
            x_weight    = $signed({1'b0, x_mag_q}) * weight_q;
            cubic_error = (x_flip_q ? -(22'(x_weight)) : 22'(x_weight)) + cubic_part_q;

            // Coefficient updates, or the trim step's scaling. Both go through
            // one adder an accumulator, which takes the step or its complement.
            learn = adapt && !end_code_x && !trim_busy;
            if (trim_apply) begin
                w1_step  = 35'(product1) <<< 1;
                w3_step  = 32'(product3) <<< 4;
                subtract = !move_down;
            end else if (learn) begin
                w1_step  = 35'(gain_error_q) <<< gain_shift;
                w3_step  = 32'(cubic_error) <<< cubic_shift;
                subtract = 1'b1;
            end else begin
                w1_step  = 35'sd0;
                w3_step  = 32'sd0;
                subtract = 1'b0;
            end
            w1_sum = 35'(w1_acc) + (subtract ? ~w1_step : w1_step) + 35'(subtract);
            w3_sum = 32'(w3_acc) + (subtract ? ~w3_step : w3_step) + 32'(subtract);

            // w1 stays in [0, 1) and w3 in [-0.25, 0.25); an update past either is dropped
            if (w1_sum[34:32] == 3'b000)
                w1_acc <= w1_sum[33:0];
            if (w3_sum[31] == w3_sum[30])
                w3_acc <= w3_sum[30:0];

            // running mean of x^2 over about 1024 conversions, kept by
            // integrating the weight, because any offset in the weight
            // times the dither step would bias w3
            if (learn)
                m_acc <= m_acc + (30'(weight_q) <<< 8);
        end
    end

    // ------------------------------------------------------------------
    // Trim sequence
    // ------------------------------------------------------------------
    // A step holds the loops, forms w1 q and w3 q3 bit-serially over 13
    // conversions, steps TRIM by one code, and scales w1 by the nominal
    // step ratio T_old/T_new = 1 -/+ q of the replica targets and w3 by its
    // cube two conversions later, when the first code at the new gain
    // reaches the datapath. A move is a walk of such steps in one direction,
    // 17 conversions a code. It starts when the block mean of w1 lies
    // outside the window, and the next step follows at once while the
    // scaled w1 still lies short of the walk's band: 3.9 -1 % to +1 % from
    // the seventh gear, which picks the code nearest 3.9, and 3.9 -3 % to
    // -1 % before, where the 2.44 % steps below code 16 may stop the early
    // walk as high as -0.6 %.
    logic        trim_up, trim_down, trim_start, trim_count, block_end;
    logic        trim_early, trim_late, walk_check, walk_on;
    logic [4:0]  trim_next;
    logic [14:0] block_mean;
    logic [15:0] step_q1, step_q3;
    logic [14:0] block_count;
    logic [29:0] block_sum, block_total;

    // Before the seventh gear the block mean of w1 on a tone lies up to
    // 3 % either side of its settled value, with the sign set by the tone,
    // so the early walk starts only outside 3.9 +/- 5 % and aims low. It
    // then leaves the gain below 3.98, where the range closes, and a walk
    // from the seventh gear, which then starts below the window, ends on
    // the code nearest 3.9. The linear weight is used, not the chord gain,
    // because the window and the range budget are set on the linear gain.
    assign trim_count  = adapt && gear_count >= WALK_FROM && !trim_busy;
    assign trim_early  = gear_count < EARLY_LAST;
    assign trim_late   = gear_count >= TRIM_FROM;
    assign block_end   = block_count == 15'h7FFF;
    assign block_total = block_sum + 30'(w1);
    assign block_mean  = block_total[29:15];
    assign trim_down   = block_mean < (trim_late ? W1_GAIN_HIGH : W1_FAR_HIGH) && TRIM != 5'd0;
    assign trim_up     = block_mean > (trim_late ? W1_GAIN_LOW : W1_FAR_LOW) && TRIM != 5'd31;
    assign trim_busy   = trim_phase != 5'd0;
    assign trim_start  = trim_count && block_end && (trim_early || trim_late) && (trim_up || trim_down);

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            block_count <= 15'd0;
            block_sum   <= 30'd0;
        end else if (trim_count) begin
            block_count <= block_count + 15'd1;
            block_sum   <= block_end ? 30'd0 : block_total;
        end

    // The sequence waits with EN low, so that TRIM and the weights hold
    // through a sleep even with the clock running.
    assign trim_step_now = trim_phase == 5'd14;
    assign trim_apply    = trim_phase == 5'd16 && wake_sync[1];
    assign walk_check    = trim_phase == 5'd17;
    assign walk_on       = move_down ? w1 < (trim_late ? W1_WALK_HIGH : W1_WALK_LOW) && TRIM != 5'd0
                                     : w1 > (trim_late ? W1_WALK_LOW : W1_START_LOW) && TRIM != 5'd31;

    // q = |T_old/T_new - 1| at LSB 2^-16. Below code 16 the geometric taps
    // give a step up a smaller q than the step down to the same code.
    always_comb
        case ({move_down, trim_next})
            6'h01:   step_q1 = 16'd1561;       6'h02:   step_q1 = 16'd1562;
            6'h03:   step_q1 = 16'd1561;       6'h04:   step_q1 = 16'd1560;
            6'h05:   step_q1 = 16'd1561;       6'h06:   step_q1 = 16'd1562;
            6'h07:   step_q1 = 16'd1562;       6'h08:   step_q1 = 16'd1561;
            6'h09:   step_q1 = 16'd1562;       6'h0A:   step_q1 = 16'd1559;
            6'h0B:   step_q1 = 16'd1559;       6'h0C:   step_q1 = 16'd1561;
            6'h0D:   step_q1 = 16'd1559;       6'h0E:   step_q1 = 16'd1560;
            6'h0F:   step_q1 = 16'd1562;       6'h10:   step_q1 = 16'd1561;
            6'h11:   step_q1 = 16'd1285;       6'h12:   step_q1 = 16'd1260;
            6'h13:   step_q1 = 16'd1237;       6'h14:   step_q1 = 16'd1214;
            6'h15:   step_q1 = 16'd1192;       6'h16:   step_q1 = 16'd1170;
            6'h17:   step_q1 = 16'd1150;       6'h18:   step_q1 = 16'd1130;
            6'h19:   step_q1 = 16'd1111;       6'h1A:   step_q1 = 16'd1092;
            6'h1B:   step_q1 = 16'd1074;       6'h1C:   step_q1 = 16'd1057;
            6'h1D:   step_q1 = 16'd1040;       6'h1E:   step_q1 = 16'd1024;
            6'h1F:   step_q1 = 16'd1008;       6'h20:   step_q1 = 16'd1599;
            6'h21:   step_q1 = 16'd1600;       6'h22:   step_q1 = 16'd1599;
            6'h23:   step_q1 = 16'd1598;       6'h24:   step_q1 = 16'd1599;
            6'h25:   step_q1 = 16'd1600;       6'h26:   step_q1 = 16'd1600;
            6'h27:   step_q1 = 16'd1599;       6'h28:   step_q1 = 16'd1600;
            6'h29:   step_q1 = 16'd1597;       6'h2A:   step_q1 = 16'd1597;
            6'h2B:   step_q1 = 16'd1599;       6'h2C:   step_q1 = 16'd1597;
            6'h2D:   step_q1 = 16'd1598;       6'h2E:   step_q1 = 16'd1600;
            6'h2F:   step_q1 = 16'd1599;       6'h30:   step_q1 = 16'd1311;
            6'h31:   step_q1 = 16'd1285;       6'h32:   step_q1 = 16'd1260;
            6'h33:   step_q1 = 16'd1237;       6'h34:   step_q1 = 16'd1214;
            6'h35:   step_q1 = 16'd1192;       6'h36:   step_q1 = 16'd1170;
            6'h37:   step_q1 = 16'd1150;       6'h38:   step_q1 = 16'd1130;
            6'h39:   step_q1 = 16'd1111;       6'h3A:   step_q1 = 16'd1092;
            6'h3B:   step_q1 = 16'd1074;       6'h3C:   step_q1 = 16'd1057;
            6'h3D:   step_q1 = 16'd1040;       6'h3E:   step_q1 = 16'd1024;
            default: step_q1 = 16'd0;
        endcase

    // q3 = |(T_old/T_new)^3 - 1| at LSB 2^-16
    always_comb
        case ({move_down, trim_next})
            6'h01:   step_q3 = 16'd4573;       6'h02:   step_q3 = 16'd4574;
            6'h03:   step_q3 = 16'd4573;       6'h04:   step_q3 = 16'd4569;
            6'h05:   step_q3 = 16'd4573;       6'h06:   step_q3 = 16'd4575;
            6'h07:   step_q3 = 16'd4574;       6'h08:   step_q3 = 16'd4571;
            6'h09:   step_q3 = 16'd4575;       6'h0A:   step_q3 = 16'd4567;
            6'h0B:   step_q3 = 16'd4567;       6'h0C:   step_q3 = 16'd4573;
            6'h0D:   step_q3 = 16'd4567;       6'h0E:   step_q3 = 16'd4568;
            6'h0F:   step_q3 = 16'd4575;       6'h10:   step_q3 = 16'd4571;
            6'h11:   step_q3 = 16'd3780;       6'h12:   step_q3 = 16'd3709;
            6'h13:   step_q3 = 16'd3640;       6'h14:   step_q3 = 16'd3574;
            6'h15:   step_q3 = 16'd3510;       6'h16:   step_q3 = 16'd3449;
            6'h17:   step_q3 = 16'd3389;       6'h18:   step_q3 = 16'd3332;
            6'h19:   step_q3 = 16'd3276;       6'h1A:   step_q3 = 16'd3222;
            6'h1B:   step_q3 = 16'd3171;       6'h1C:   step_q3 = 16'd3120;
            6'h1D:   step_q3 = 16'd3071;       6'h1E:   step_q3 = 16'd3024;
            6'h1F:   step_q3 = 16'd2978;       6'h20:   step_q3 = 16'd4917;
            6'h21:   step_q3 = 16'd4918;       6'h22:   step_q3 = 16'd4916;
            6'h23:   step_q3 = 16'd4911;       6'h24:   step_q3 = 16'd4916;
            6'h25:   step_q3 = 16'd4918;       6'h26:   step_q3 = 16'd4917;
            6'h27:   step_q3 = 16'd4914;       6'h28:   step_q3 = 16'd4919;
            6'h29:   step_q3 = 16'd4910;       6'h2A:   step_q3 = 16'd4909;
            6'h2B:   step_q3 = 16'd4916;       6'h2C:   step_q3 = 16'd4910;
            6'h2D:   step_q3 = 16'd4911;       6'h2E:   step_q3 = 16'd4919;
            6'h2F:   step_q3 = 16'd4914;       6'h30:   step_q3 = 16'd4011;
            6'h31:   step_q3 = 16'd3931;       6'h32:   step_q3 = 16'd3854;
            6'h33:   step_q3 = 16'd3780;       6'h34:   step_q3 = 16'd3709;
            6'h35:   step_q3 = 16'd3640;       6'h36:   step_q3 = 16'd3574;
            6'h37:   step_q3 = 16'd3510;       6'h38:   step_q3 = 16'd3449;
            6'h39:   step_q3 = 16'd3389;       6'h3A:   step_q3 = 16'd3332;
            6'h3B:   step_q3 = 16'd3276;       6'h3C:   step_q3 = 16'd3223;
            6'h3D:   step_q3 = 16'd3171;       6'h3E:   step_q3 = 16'd3120;
            default: step_q3 = 16'd0;
        endcase

    // phases 1 to 13 take the bits of q and q3 from the top, phase 17
    // reads the scaled w1 and starts the walk's next step or ends it
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            TRIM       <= TRIM_RESET;
            trim_next  <= TRIM_RESET;
            move_down  <= 1'b0;
            trim_phase <= 5'd0;
            product1   <= 27'd0;
            product3   <= 24'sd0;
        end else if (wake_sync[1]) begin
            if (trim_start || (walk_check && walk_on)) begin
                trim_next  <= (trim_start ? trim_down : move_down) ? TRIM - 5'd1 : TRIM + 5'd1;
                move_down  <= trim_start ? trim_down : move_down;
                trim_phase <= 5'd1;
                product1   <= 27'd0;
                product3   <= 24'sd0;
            end else if (trim_busy) begin
                trim_phase <= walk_check ? 5'd0 : trim_phase + 5'd1;
                if (trim_step_now)
                    TRIM <= trim_next;
                if (trim_phase <= 5'd13) begin
                    product1 <= {product1[25:0], 1'b0} + (step_q1[4'(5'd13 - trim_phase)] ? 27'(w1) : 27'd0);
                    product3 <= (product3 <<< 1) + (step_q3[4'(5'd13 - trim_phase)] ? 24'(w3) : 24'sd0);
                end
            end
        end

endmodule

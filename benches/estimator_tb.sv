// ----------------------------------------------------------------------
// estimator_tb.sv   Estimator known answers around the stage model
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module estimator_tb;

    // ------------------------------------------------------------------
    // Limits
    // ------------------------------------------------------------------
    // The loops fit a cubic to the stage's exact inverse over the inner
    // codes, which puts the returned cubic about 10% above the third-order
    // series value at -15 V^-2, inside the cubic tolerance.
    localparam real GAIN_TOLERANCE  = 0.0075;   // relative, gain from 1/w1
    localparam real CUBIC_TOLERANCE = 0.25;     // relative, cubic from -w3/w1^4
    localparam real IDEAL_CUBIC_MAX = 3.0;      // V^-2, stage without cubic
    localparam real ERROR_RMS_MAX   = 0.45e-3;  // V, DOUT against the held input
    localparam real ERROR_PEAK_MAX  = 1.25e-3;  // V

    localparam real VREF       = 0.5;
    localparam real BETA       = 0.859;
    localparam real TRIM_LOW   = 3.9 * 0.985;   // trim window on the stage gain
    localparam real TRIM_HIGH  = 3.9 * 1.015;
    localparam int  WINDOW     = 16384;         // conversions averaged at the end of a case
    localparam int  SETTLE_MAX = 294912;        // last TRIM move by then, from the power-on code
    localparam int  HOLD_OFF   = 32;
    localparam int  LATENCY    = 4;             // rising edges from a conversion to its DOUT

    // ------------------------------------------------------------------
    // Stage, backend and logic
    // ------------------------------------------------------------------
    logic       clk, rst_n, en;
    logic       dither;
    logic [4:0] trim;
    logic [6:1] therm;
    logic [7:0] code;
    logic [11:0] dout;
    real        vin, residue;

    hebline_stage_model stage (
        .clk(clk), .en(en), .dither(dither), .trim(trim), .vin(vin), .vin_rate(0.0),
        .therm(therm), .residue(residue));

    hebline_backend backend (.clk(clk), .residue(residue), .code(code));

    hebline_digital dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .THERM(therm), .BACKEND(code),
        .DITHER(dither), .TRIM(trim), .DOUT(dout));

    // ------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------
    int  failures = 0;
    int  conversion;
    real held [8];

    function automatic real w1_value();
        return dut.w1_acc / 2.0 ** 32;
    endfunction

    function automatic real w3_value();
        return dut.w3_acc / 2.0 ** 32;
    endfunction

    function automatic real dout_value();
        return $signed(dout) / 4096.0;
    endfunction

    task automatic check(input string what, input bit pass);
        $display("%s  %s", pass ? "pass" : "FAIL", what);
        if (!pass)
            failures++;
    endtask

    // ------------------------------------------------------------------
    // Input source
    // ------------------------------------------------------------------
    // Inner-code inputs come in pairs, one with each dither sign, so the
    // input's own share of t y and t y w cancels and a case converges in
    // some 10^5 conversions. One conversion in five takes an end code.
    localparam int QUEUE = 16;

    longint unsigned state = 64'h9E37_79B9_7F4A_7C15;
    real pending_up [QUEUE], pending_down [QUEUE];
    int  count_up, count_down;

    function automatic real uniform(input real low, input real high);
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return low + (high - low) * (state >> 11) / 2.0 ** 53;
    endfunction

    function automatic real next_input();
        real value;
        if (conversion % 5 == 0) begin
            value = uniform(0.315, 0.48);
            return uniform(-1.0, 1.0) < 0 ? -value : value;
        end
        if (dither && count_up > 0) begin
            count_up--;
            return pending_up[count_up];
        end
        if (!dither && count_down > 0) begin
            count_down--;
            return pending_down[count_down];
        end
        value = uniform(-0.31, 0.31);
        if (dither && count_down < QUEUE) begin
            pending_down[count_down] = value;
            count_down++;
        end
        if (!dither && count_up < QUEUE) begin
            pending_up[count_up] = value;
            count_up++;
        end
        return value;
    endfunction

    // ------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------
    // One call is one conversion: the input is set just after the rising
    // edge and held at the falling edge, and DOUT shows it LATENCY rising
    // edges later. DOUT is compared with the model's held input, which
    // carries the model's noise.
    real error_sum, error_peak, w1_sum, w3_sum;
    int  error_count, window_count;

    task automatic convert(input bit measure);
        real error;
        vin = next_input();
        #40 clk = 0;
        #50 clk = 1;
        held[conversion % 8] = stage.held;
        #10;
        conversion++;
        if (measure && conversion > LATENCY) begin
            error = dout_value() - held[(conversion - LATENCY) % 8];
            error_sum += error * error;
            if (error < 0) error = -error;
            if (error > error_peak) error_peak = error;
            error_count++;
            w1_sum += w1_value();
            w3_sum += w3_value();
            window_count++;
        end
    endtask

    task automatic clear_window();
        error_sum = 0; error_peak = 0; error_count = 0;
        w1_sum = 0; w3_sum = 0; window_count = 0;
    endtask

    // ------------------------------------------------------------------
    // Stage setup
    // ------------------------------------------------------------------
    // gain and cubic are input-referred at mid TRIM: residue = c1 v + c3 v^3
    task automatic setup_stage(input real gain, input real cubic);
        stage.set_param("vref", VREF);
        stage.set_param("beta", BETA);
        stage.set_param("gain_mid", gain / BETA);
        stage.set_param("cubic", cubic / (gain * BETA * BETA));
        stage.set_param("offset", 0.0);
        stage.set_param("dither_scale", 1.0);
        stage.set_param("dac_scale", 1.0);
        stage.set_param("track_a3", 0.0);
        stage.set_param("track_b3", 0.0);
        stage.set_param("noise_rms", 200e-6);
        stage.set_param("seed", 11.0);
        for (int k = 0; k < 32; k++)
            stage.set_param($sformatf("trim_ratio%0d", k), stage.nominal_ratio(k));
        for (int k = 1; k <= 6; k++)
            stage.set_param($sformatf("threshold_offset%0d", k), 0.0);
    endtask

    task automatic reset_logic();
        clk = 1;
        en = 1;
        rst_n = 1;
        #10 rst_n = 0;
        #40 rst_n = 1;
        #50;
        conversion = 0;
        count_up = 0;
        count_down = 0;
    endtask

    // ------------------------------------------------------------------
    // Case runs
    // ------------------------------------------------------------------
    // TRIM is followed through a case: its code after reset, its moves,
    // and whether the stage gain at TRIM leaves the trim window once inside.
    int trim_start, trim_moves, trim_last_move;
    bit trim_down_seen, trim_inside, trim_left;

    function automatic bit in_window(input real gain, input int code);
        real gain_at_code;
        gain_at_code = gain * stage.nominal_ratio(code);
        return gain_at_code > TRIM_LOW && gain_at_code < TRIM_HIGH;
    endfunction

    // runs a case and averages the last WINDOW conversions
    task automatic run_case(input string name, input real gain, input real cubic, input int conversions);
        int last_trim;
        $display("-- %s: c1 %.3f, c3 %.1f V^-2 at mid TRIM, %0d conversions", name, gain, cubic, conversions);
        setup_stage(gain, cubic);
        reset_logic();
        trim_start = trim;
        last_trim = trim;
        trim_moves = 0;
        trim_last_move = 0;
        trim_down_seen = 0;
        trim_inside = in_window(gain, trim);
        trim_left = 0;
        while (conversion < conversions) begin
            if (conversion == conversions - WINDOW)
                clear_window();
            convert(conversion >= conversions - WINDOW);
            if (trim != last_trim) begin
                trim_moves++;
                trim_last_move = conversion;
                if (trim < last_trim) trim_down_seen = 1;
                last_trim = trim;
            end
            if (in_window(gain, trim)) trim_inside = 1;
            else if (trim_inside) trim_left = 1;
        end
    endtask

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    task automatic check_output(input string name);
        real rms;
        rms = $sqrt(error_sum / error_count);
        check($sformatf("%s: DOUT error %.3f mV rms (max %.2f), peak %.3f mV (max %.2f)", name,
                        rms * 1e3, ERROR_RMS_MAX * 1e3, error_peak * 1e3, ERROR_PEAK_MAX * 1e3),
              rms <= ERROR_RMS_MAX && error_peak <= ERROR_PEAK_MAX);
    endtask

    // gain and cubic that the averaged weights return, against the stage at TRIM
    task automatic check_coefficients(input string name, input real gain, input real cubic, input bit ideal);
        real w1, w3, gain_found, cubic_found, ratio;
        ratio = stage.nominal_ratio(trim);
        w1 = w1_sum / window_count;
        w3 = w3_sum / window_count;
        gain_found  = 1.0 / w1;
        cubic_found = -w3 / (w1 ** 4);
        check($sformatf("%s: gain %.4f against %.4f (+/-%.2f%%)", name, gain_found, gain * ratio,
                        GAIN_TOLERANCE * 100),
              gain_found > gain * ratio * (1 - GAIN_TOLERANCE) && gain_found < gain * ratio * (1 + GAIN_TOLERANCE));
        if (ideal)
            check($sformatf("%s: cubic %.3f V^-2 (|c3| max %.1f), w3 %.5f", name, cubic_found,
                            IDEAL_CUBIC_MAX, w3),
                  cubic_found < IDEAL_CUBIC_MAX && cubic_found > -IDEAL_CUBIC_MAX);
        else
            check($sformatf("%s: cubic %.2f V^-2 against %.2f (+/-%.0f%%), w3 %.5f", name, cubic_found,
                            cubic * ratio, CUBIC_TOLERANCE * 100, w3),
                  (cubic_found - cubic * ratio) ** 2 <= (CUBIC_TOLERANCE * cubic * ratio) ** 2);
    endtask

    // TRIM leaves the power-on code upward, settles in the window by
    // SETTLE_MAX and holds there through the later block decisions
    task automatic check_trim(input string name, input int expected, input real gain);
        check($sformatf("%s: TRIM %0d after reset, the power-on code %0d", name, trim_start, dut.TRIM_RESET),
              trim_start == dut.TRIM_RESET);
        check($sformatf("%s: TRIM %0d, expected %0d, stage gain there %.4f", name, trim, expected,
                        gain * stage.nominal_ratio(trim)),
              trim == expected && in_window(gain, trim));
        check($sformatf("%s: %0d moves, all up, the last at conversion %0d (max %0d), none out of the window once in",
                        name, trim_moves, trim_last_move, SETTLE_MAX),
              !trim_down_seen && !trim_left && trim_last_move <= SETTLE_MAX);
    endtask

    // ------------------------------------------------------------------
    // Power-down and wake
    // ------------------------------------------------------------------
    // EN falls with CLK stopped high and rises before CLK runs again, so
    // the hold-off must restart without a clock edge.
    task automatic check_wake(input string name, input int clocked_sleep);
        logic signed [33:0] w1_before;
        logic signed [30:0] w3_before;
        logic signed [29:0] m_before;
        logic [30:0]        lfsr_before;
        logic [4:0]         trim_before;
        int                 first_change, edges;
        bit                 registers_kept;
        string              kept;

        w1_before   = dut.w1_acc;
        w3_before   = dut.w3_acc;
        m_before    = dut.m_acc;
        lfsr_before = dut.lfsr;
        trim_before = trim;

        #20 en = 0;
        #5000;
        for (int k = 0; k < clocked_sleep; k++) begin
            #40 clk = 0;
            #50 clk = 1;
            #10;
        end
        registers_kept = dut.w1_acc == w1_before && dut.w3_acc == w3_before && dut.m_acc == m_before
                      && trim == trim_before && (clocked_sleep > 0 || dut.lfsr == lfsr_before);
        #5000 en = 1;
        #980;
        kept = clocked_sleep > 0 ? "coefficients, running mean and TRIM" : "coefficients, running mean, TRIM and LFSR";
        check($sformatf("%s: %s unchanged through the sleep", name, kept), registers_kept);

        clear_window();
        first_change = 0;
        for (edges = 1; edges <= HOLD_OFF + 12 && first_change == 0; edges++) begin
            convert(edges > 3);
            if (dut.w1_acc != w1_before || dut.w3_acc != w3_before || trim != trim_before)
                first_change = edges;
        end
        check($sformatf("%s: first coefficient change at edge %0d after the clock restarts (%0d to %0d)",
                        name, first_change, HOLD_OFF + 3, HOLD_OFF + 10),
              first_change >= HOLD_OFF + 3 && first_change <= HOLD_OFF + 10);
        check_output($sformatf("%s, during the hold-off", name));
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------
    real gain_high, gain_low;

    initial begin
        // an ideal stage holds the cubic weight at zero
        run_case("ideal", 3.87, 0.0, 311296);
        check_trim("ideal", 16, 3.87);
        check_coefficients("ideal", 3.87, 0.0, 1);
        check_output("ideal");

        // a known gain and cubic
        run_case("known", 3.90, -15.0, 311296);
        check_trim("known", 16, 3.90);
        check_coefficients("known", 3.90, -15.0, 0);
        check_output("known");

        // sleep with the clock stopped, then with the clock running
        check_wake("stopped-clock sleep", 0);
        check_wake("clocked sleep", 5);

        // mid-code gains outside the window, each 3.9 at one code
        gain_high = 3.9 / stage.nominal_ratio(13);
        run_case("gain high", gain_high, -11.0, 311296);
        check_trim("gain high", 13, gain_high);
        check_coefficients("gain high", gain_high, -11.0, 0);

        gain_low = 3.9 / stage.nominal_ratio(19);
        run_case("gain low", gain_low, -11.0, 311296);
        check_trim("gain low", 19, gain_low);
        check_coefficients("gain low", gain_low, -11.0, 0);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule

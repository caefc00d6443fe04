// ----------------------------------------------------------------------
// model_tb.sv   Model and estimator, tone or listed inputs
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

    localparam real PERIOD = 100.0;   // ns, 10 MS/s
    localparam real TWO_PI = 6.283185307179586;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       dither_bit;
    logic       dither_forced;
    logic       force_dither = 1'b0;
    logic       force_trim = 1'b0;
    logic [4:0] trim, trim_forced;
    logic [6:1] therm;
    logic [7:0] backend;
    logic [11:0] dout;
    real        vin = 0.0, vin_rate = 0.0, residue;

    hebline_stage_model stage (
        .clk(clk), .en(1'b1), .dither(force_dither ? dither_forced : dither_bit),
        .trim(force_trim ? trim_forced : trim),
        .vin(vin), .vin_rate(vin_rate), .therm(therm), .residue(residue));

    hebline_backend back (.clk(clk), .residue(residue), .code(backend));

    hebline_digital digital (
        .CLK(clk), .RST_N(rst_n), .EN(1'b1), .THERM(therm), .BACKEND(backend),
        .DITHER(dither_bit), .TRIM(trim), .DOUT(dout));

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Listed inputs: one "vin dither" line a conversion, residues out
    // ------------------------------------------------------------------
    // The stage takes the listed dither bits and a TRIM code set by the
    // bench, so that the logic's power-on code does not reach it.
    task automatic run_list(input string list_path, input string out_path, input integer code);
        integer list, out;
        real    level, bit_value;
        list = $fopen(list_path, "r");
        out  = $fopen(out_path, "w");
        if (list == 0 || out == 0)
            $fatal(1, "model_tb: cannot open %s or %s", list_path, out_path);
        if (code < 0 || code > 31)
            $fatal(1, "model_tb: TRIM code %0d is outside 0..31", code);
        force_dither = 1'b1;
        force_trim   = 1'b1;
        trim_forced  = 5'(code);
        while ($fscanf(list, "%f %f\n", level, bit_value) == 2) begin
            vin           = level;
            dither_forced = bit_value > 0.5;
            @(negedge clk);
            #1 $fdisplay(out, "%.9e %.9e %0d", level, residue, $countones(stage.decided) - 3);
        end
        if (!$feof(list))
            $fatal(1, "model_tb: %s has a line that is not 'vin dither'", list_path);
        $fclose(list);
        $fclose(out);
    endtask

    // ------------------------------------------------------------------
    // Tone: settle the estimator, then record DOUT
    // ------------------------------------------------------------------
    // The trace takes a line every few conversions and one at each TRIM
    // move, so that the conversion of every move is kept.
    task automatic run_tone(input real amplitude, input real frequency, input integer settle,
                            input integer record, input integer every, input string out_path,
                            input string trace_path);
        integer     out, trace;
        real        phase, instant;
        logic [4:0] last_trim;
        out   = $fopen(out_path, "w");
        trace = $fopen(trace_path, "w");
        if (out == 0 || trace == 0)
            $fatal(1, "model_tb: cannot open %s or %s", out_path, trace_path);
        last_trim = trim;
        for (integer conversion = 0; conversion < settle + record; conversion++) begin
            // the falling edge of this conversion samples the tone
            instant  = (conversion + 0.5) * PERIOD * 1e-9;
            phase    = TWO_PI * frequency * instant;
            vin      = amplitude * $sin(phase);
            vin_rate = amplitude * TWO_PI * frequency * $cos(phase);
            @(posedge clk);
            if (conversion % every == 0 || trim != last_trim)
                $fdisplay(trace, "%0d %0d %0d %0d", conversion, $signed(digital.w1_acc) >>> 2,
                          $signed(digital.w3_acc) >>> 2, trim);
            last_trim = trim;
            if (conversion >= settle)
                $fdisplay(out, "%0d", $signed(dout));
        end
        $fclose(out);
        $fclose(trace);
    endtask

    string  params_path, list_path, out_path, trace_path;
    real    amplitude, frequency;
    integer settle, record, every, code;

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "model_tb: +params=FILE is required");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_tb: +out=FILE is required");
        stage.load_params(params_path);

        // reset over two cycles, released away from the clock edges
        #(PERIOD * 2 + 10) rst_n = 1'b1;
        @(posedge clk);

        if ($value$plusargs("list=%s", list_path)) begin
            if (!$value$plusargs("trim=%d", code))
                $fatal(1, "model_tb: a list run needs +trim");
            run_list(list_path, out_path, code);
        end else begin
            if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency)
                || !$value$plusargs("settle=%d", settle) || !$value$plusargs("record=%d", record)
                || !$value$plusargs("every=%d", every) || !$value$plusargs("trace=%s", trace_path))
                $fatal(1, "model_tb: a tone run needs +amplitude +frequency +settle +record +every +trace");
            run_tone(amplitude, frequency, settle, record, every, out_path, trace_path);
        end
        $finish;
    end

endmodule

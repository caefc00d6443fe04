// ----------------------------------------------------------------------
// hebline_stage.sv   Real-number model of the Hebline stage
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module hebline_stage_model (
    input  logic       clk,
    input  logic       en,
    input  logic       dither,
    input  logic [4:0] trim,
    input  real        vin,
    input  real        vin_rate,
    output logic [6:1] therm,
    output real        residue
);

    // ------------------------------------------------------------------
    // Parameters, typical-corner defaults
    // ------------------------------------------------------------------
    real vref         = 0.5;       // V, VREFP - VREFN
    real beta         = 0.859;     // top-plate step per input step
    real gain_mid     = 4.51;      // V/V on the top-plate voltage, TRIM 16
    real cubic        = -15.0;     // 1/V^2 on the top-plate voltage
    real offset       = 0.0;       // V at the residue
    real dither_scale = 1.0;       // dither step in units of Vr/16
    real dac_scale    = 1.0;       // DAC step in units of Vr/4
    real track_a3     = 0.0;       // 1/V^2, held = x + a3*x^3 + b3*x^2*x'/omega
    real track_b3     = 0.0;       // 1/V^2
    real track_omega  = 2.9452e7;  // rad/s, tone of the tracking run
    real noise_rms    = 0.0;       // V, input-referred
    real trim_ratio [0:31];
    real threshold_offset [1:6];
    integer seed      = 1;

    // nominal replica target against code 16, as rtl/trim_tables.py
    // computes it from the divider in cells/ladder.sp
    function automatic real nominal_ratio(input int code);
        case (code)
            0:   nominal_ratio = 0.680000;     1:   nominal_ratio = 0.696596;
            2:   nominal_ratio = 0.713601;     3:   nominal_ratio = 0.731014;
            4:   nominal_ratio = 0.748836;     5:   nominal_ratio = 0.767111;
            6:   nominal_ratio = 0.785841;     7:   nominal_ratio = 0.805024;
            8:   nominal_ratio = 0.824661;     9:   nominal_ratio = 0.844797;
            10:  nominal_ratio = 0.865387;     11:  nominal_ratio = 0.886476;
            12:  nominal_ratio = 0.908110;     13:  nominal_ratio = 0.930243;
            14:  nominal_ratio = 0.952920;     15:  nominal_ratio = 0.976188;
            16:  nominal_ratio = 1.000000;     17:  nominal_ratio = 1.020000;
            18:  nominal_ratio = 1.040000;     19:  nominal_ratio = 1.060000;
            20:  nominal_ratio = 1.080000;     21:  nominal_ratio = 1.100000;
            22:  nominal_ratio = 1.120000;     23:  nominal_ratio = 1.140000;
            24:  nominal_ratio = 1.160000;     25:  nominal_ratio = 1.180000;
            26:  nominal_ratio = 1.200000;     27:  nominal_ratio = 1.220000;
            28:  nominal_ratio = 1.240000;     29:  nominal_ratio = 1.260000;
            30:  nominal_ratio = 1.280000;     31:  nominal_ratio = 1.300000;
        endcase
    endfunction

    initial begin
        for (int code = 0; code < 32; code++)
            trim_ratio[code] = nominal_ratio(code);
        for (int index = 1; index <= 6; index++)
            threshold_offset[index] = 0.0;
    end

    // ------------------------------------------------------------------
    // Parameter access
    // ------------------------------------------------------------------
    task automatic set_param(input string name, input real value);
        int index;
        if      (name == "vref")         vref = value;
        else if (name == "beta")         beta = value;
        else if (name == "gain_mid")     gain_mid = value;
        else if (name == "cubic")        cubic = value;
        else if (name == "offset")       offset = value;
        else if (name == "dither_scale") dither_scale = value;
        else if (name == "dac_scale")    dac_scale = value;
        else if (name == "track_a3")     track_a3 = value;
        else if (name == "track_b3")     track_b3 = value;
        else if (name == "track_omega")  track_omega = value;
        else if (name == "noise_rms")    noise_rms = value;
        else if (name == "seed")         seed = $rtoi(value);
        else if ($sscanf(name, "trim_ratio%d", index) == 1 && index >= 0 && index < 32)
            trim_ratio[index] = value;
        else if ($sscanf(name, "threshold_offset%d", index) == 1 && index >= 1 && index <= 6)
            threshold_offset[index] = value;
        else
            $fatal(1, "hebline_stage_model: unknown parameter %s", name);
    endtask

    task automatic load_params(input string path);
        integer file, count;
        string  name;
        real    value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "hebline_stage_model: cannot open %s", path);
        count = 0;
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            set_param(name, value);
            count++;
        end
        if (!$feof(file))
            $fatal(1, "hebline_stage_model: %s has a line that is not 'name value'", path);
        $fclose(file);
        if (count == 0)
            $fatal(1, "hebline_stage_model: %s holds no parameter", path);
    endtask

    // Box-Muller, so that the noise follows the model's own seed
    function automatic real gaussian();
        real first, second;
        first  = ($urandom(seed) + 1.0) / 4294967297.0;
        second = $urandom(seed) / 4294967296.0;
        seed   = seed + 1;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // ------------------------------------------------------------------
    // Sampling with the tracking term and noise
    // ------------------------------------------------------------------
    real held, v, top;
    integer code, sign;

    function automatic real tracked(input real x, input real rate);
        return x + track_a3 * x * x * x + track_b3 * x * x * rate / track_omega;
    endfunction

    // ------------------------------------------------------------------
    // Code, DAC and dither, amplifier
    // ------------------------------------------------------------------
    function automatic logic [6:1] decide(input real x);
        logic [6:1] bits;
        for (int index = 1; index <= 6; index++)
            bits[index] = x > (2 * index - 7) * vref / 8 + threshold_offset[index];
        return bits;
    endfunction

    function automatic real amplify(input real top_voltage, input logic [4:0] trim_code);
        return offset + gain_mid * trim_ratio[trim_code]
                      * (top_voltage + cubic * top_voltage * top_voltage * top_voltage);
    endfunction

    logic [6:1] decided;

    initial begin
        therm   = '0;
        residue = 0.0;
    end

    always @(negedge clk) begin
        if (en) begin
            held    = tracked(vin, vin_rate) + noise_rms * gaussian();
            decided = decide(held);
            code    = $countones(decided) - 3;
            if (code == -3)
                sign = 1;
            else if (code == 3)
                sign = -1;
            else
                sign = dither ? 1 : -1;
            v       = held - code * dac_scale * vref / 4 + sign * dither_scale * vref / 16;
            top     = beta * v;
            residue = amplify(top, trim);
            therm   = 'x;
            #5 therm = decided;
        end else begin
            residue = 0.0;
            therm   = '0;
        end
    end

endmodule

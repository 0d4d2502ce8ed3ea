// ============================================================================
// segrid_stage.sv             real-number model of the sampled stage
// ============================================================================

`timescale 1ns/1ps

module segrid_stage
    import segrid_text_pkg::*;
#(
    parameter string PARAMS = ""      // empty: +params=FILE
) (
    input  logic clk,
    input  logic rst_n,
    input  logic gain,
    input  logic noise_on,
    input  int   seed,                // taken at the first noisy sample after reset
    input  real  vin,
    output real  vout,                // held at the rising CLK edge
    output logic x16,                 // range flip-flop
    output logic vout_x16,            // range of the sample that vout holds
    output real  vout_vin             // input of the sample that vout holds
);

    localparam real PI        = 3.14159265358979323846;
    localparam real TIME_UNIT = 1.0e-9;   // s per $realtime unit (1ns above)
    localparam int  NEWTON_MAX = 50;
    localparam real NEWTON_TOL = 1.0e-12;  // V
    localparam real NOISE_SCALE = 1.0e6;   // $dist_normal counts per sigma

    // ------------------------------------------------------------ parameters
    localparam int N_PARAMS = 14;

    real ratio_x16, ratio_x4, beta_x16, beta_x4;
    real crossover_x16_hz, crossover_x4_hz, v_linear;
    real ota_c1, ota_c2, ota_c3, ota_c4, ota_c5;
    real noise_x16_v, noise_x4_v;
    bit  params_ready = 0;

    function automatic string param_name(int index);
        case (index)
            0:  return "ratio_x16";
            1:  return "ratio_x4";
            2:  return "beta_x16";
            3:  return "beta_x4";
            4:  return "crossover_x16_hz";
            5:  return "crossover_x4_hz";
            6:  return "v_linear";
            7:  return "ota_c1";
            8:  return "ota_c2";
            9:  return "ota_c3";
            10: return "ota_c4";
            11: return "ota_c5";
            12: return "noise_x16_v";
            13: return "noise_x4_v";
            default: return "";
        endcase
    endfunction

    function automatic int param_index(string name);
        for (int i = 0; i < N_PARAMS; i++)
            if (name == param_name(i))
                return i;
        return -1;
    endfunction

    // The text before the first "#".
    function automatic string strip_comment(string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") begin
                if (i == 0) return "";
                return line.substr(0, i - 1);
            end
        return line;
    endfunction

    task automatic read_params(input string file);
        int    fd, line_no, count;
        string line, name, text, extra;
        real   values[N_PARAMS];
        int    seen_line[N_PARAMS];
        real   value;
        int    index;

        for (int i = 0; i < N_PARAMS; i++) seen_line[i] = 0;
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "segrid_stage: cannot open parameter file '%s'", file);
        line_no = 0;
        while ($fgets(line, fd) > 0) begin
            line_no++;
            name = ""; text = ""; extra = "";
            line = trim_end(strip_comment(line));
            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0)
                continue;                       // blank or comment line
            if (count != 2)
                $fatal(1, "segrid_stage: %s:%0d: expected 'name value', got '%s'",
                       file, line_no, line);
            index = param_index(name);
            if (index < 0)
                $fatal(1, "segrid_stage: %s:%0d: unknown name '%s'", file, line_no, name);
            if (seen_line[index] != 0)
                $fatal(1, "segrid_stage: %s:%0d: '%s' given again (first on line %0d)",
                       file, line_no, name, seen_line[index]);
            if (!is_number(text) || $sscanf(text, "%f", value) != 1 || !is_finite(value))
                $fatal(1, "segrid_stage: %s:%0d: value of '%s' is not a number: '%s'",
                       file, line_no, name, text);
            values[index] = value;
            seen_line[index] = line_no;
        end
        $fclose(fd);
        for (int i = 0; i < N_PARAMS; i++)
            if (seen_line[i] == 0)
                $fatal(1, "segrid_stage: %s: missing name '%s'", file, param_name(i));

        ratio_x16        = values[0];
        ratio_x4         = values[1];
        beta_x16         = values[2];
        beta_x4          = values[3];
        crossover_x16_hz = values[4];
        crossover_x4_hz  = values[5];
        v_linear         = values[6];
        ota_c1           = values[7];
        ota_c2           = values[8];
        ota_c3           = values[9];
        ota_c4           = values[10];
        ota_c5           = values[11];
        noise_x16_v      = values[12];
        noise_x4_v       = values[13];

        if (ratio_x16 <= 0.0 || ratio_x4 <= 0.0)
            $fatal(1, "segrid_stage: %s: ratio must be > 0", file);
        if (beta_x16 <= 0.0 || beta_x16 > 1.0 || beta_x4 <= 0.0 || beta_x4 > 1.0)
            $fatal(1, "segrid_stage: %s: beta must be in (0, 1]", file);
        if (crossover_x16_hz <= 0.0 || crossover_x4_hz <= 0.0)
            $fatal(1, "segrid_stage: %s: crossover must be > 0", file);
        if (v_linear <= 0.0)
            $fatal(1, "segrid_stage: %s: v_linear must be > 0", file);
        if (noise_x16_v < 0.0 || noise_x4_v < 0.0)
            $fatal(1, "segrid_stage: %s: noise must be >= 0", file);
    endtask

    initial begin : load
        string file;
        file = PARAMS;
        if (file == "" && !$value$plusargs("params=%s", file))
            $fatal(1, "segrid_stage: no parameter file (PARAMS or +params=FILE)");
        read_params(file);
        params_ready = 1;
    end

    // ------------------------------------------------------------ OTA error
    // e(v): OTA differential input needed to hold the output v.
    function automatic real ota_error(real v);
        return v * (ota_c1 + v * (ota_c2 + v * (ota_c3 + v * (ota_c4 + v * ota_c5))));
    endfunction

    // de/dv
    function automatic real ota_error_slope(real v);
        return ota_c1 + v * (2.0 * ota_c2 + v * (3.0 * ota_c3
                      + v * (4.0 * ota_c4 + v * 5.0 * ota_c5)));
    endfunction

    // ------------------------------------------------------------ step 1: target
    // Static charge balance v + e(v)/beta = ratio * vin, by Newton from the
    // ideal value. With e = 0 the first step is exactly zero.
    function automatic real settled_target(real ratio, real beta, real v_in);
        real ideal, v, f, slope, step;
        ideal = ratio * v_in;
        v = ideal;
        for (int i = 0; i < NEWTON_MAX; i++) begin
            f = v + ota_error(v) / beta - ideal;
            slope = 1.0 + ota_error_slope(v) / beta;
            if (!(slope > 0.0) || !is_finite(slope))
                $fatal(1, "segrid_stage: charge balance has slope %g at %g V (vin %g V)",
                       slope, v, v_in);
            step = f / slope;
            v = v - step;
            if (!is_finite(v))
                break;
            if (step <= NEWTON_TOL && step >= -NEWTON_TOL)
                return v;
        end
        $fatal(1, "segrid_stage: charge balance did not converge in %0d steps (vin %g V)",
               NEWTON_MAX, v_in);
        return 0.0;
    endfunction

    // ------------------------------------------------------------ step 2: settling
    // Output after t2 seconds of phase 2 from 0 toward target: slewing at SR
    // while the error exceeds SR tau, then single-pole decay.
    function automatic real settled_output(real target, real crossover_hz,
                                           real beta, real t2);
        real tau, sr, linear_error, slew_time, magnitude, direction;
        tau = 1.0 / (2.0 * PI * crossover_hz);
        sr = 2.0 * PI * crossover_hz * v_linear / beta;
        linear_error = sr * tau;
        magnitude = target < 0.0 ? -target : target;
        direction = target < 0.0 ? -1.0 : 1.0;
        if (magnitude <= linear_error)
            return target - target * $exp(-t2 / tau);          // linear only
        slew_time = (magnitude - linear_error) / sr;
        if (t2 <= slew_time)
            return direction * sr * t2;                          // still slewing
        return target - direction * linear_error * $exp(-(t2 - slew_time) / tau);
    endfunction

    // ------------------------------------------------------------ step 3: noise
    // Unit Gaussian from the seeded generator, resolution 1e-6 sigma.
    int noise_seed;
    bit seed_loaded = 0;

    function automatic real unit_gaussian();
        if (!seed_loaded) begin
            noise_seed = seed;
            seed_loaded = 1;
        end
        return $dist_normal(noise_seed, 0, int'(NOISE_SCALE)) / NOISE_SCALE;
    endfunction

    // ------------------------------------------------------------ falling CLK
    // End of phase 1: sample the input with the range in use, capture GAIN.
    logic gain_captured = 1'b1;
    logic sample_x16;
    real  sample_vin;
    real  sample_time;
    bit   sample_pending = 0;

    always @(negedge clk or negedge rst_n) begin : sample
        if (rst_n !== 1'b1) begin
            gain_captured  <= 1'b1;
            sample_pending <= 0;
        end else begin
            if (!params_ready)
                $fatal(1, "segrid_stage: CLK fell before the parameters were read");
            if (gain !== 1'b0 && gain !== 1'b1)
                $fatal(1, "segrid_stage: GAIN unknown at the falling CLK edge, %0t", $realtime);
            if (!is_finite(vin))
                $fatal(1, "segrid_stage: vin is not a number at the falling CLK edge, %0t", $realtime);
            gain_captured  <= gain;
            sample_x16     <= x16;
            sample_vin     <= vin;
            sample_time    <= $realtime;
            sample_pending <= 1;
        end
    end

    // ------------------------------------------------------------ rising CLK
    // End of phase 2: hold the settled output, then move the range.
    initial begin : reset_state
        x16      = 1'b1;
        vout     = 0.0;
        vout_x16 = 1'b1;
        vout_vin = 0.0;
    end

    always @(posedge clk or negedge rst_n) begin : hold
        real ratio, beta, crossover_hz, vn, target, t2, held;
        if (rst_n !== 1'b1) begin
            x16        <= 1'b1;
            vout       <= 0.0;
            vout_x16   <= 1'b1;
            vout_vin   <= 0.0;
            seed_loaded = 0;
        end else begin
            if (sample_pending) begin
                ratio        = sample_x16 ? ratio_x16        : ratio_x4;
                beta         = sample_x16 ? beta_x16         : beta_x4;
                crossover_hz = sample_x16 ? crossover_x16_hz : crossover_x4_hz;
                vn           = sample_x16 ? noise_x16_v      : noise_x4_v;
                t2 = ($realtime - sample_time) * TIME_UNIT;
                target = settled_target(ratio, beta, sample_vin);
                held = settled_output(target, crossover_hz, beta, t2);
                if (noise_on === 1'b1)
                    held = held + ratio * vn * unit_gaussian();
                else if (noise_on !== 1'b0)
                    $fatal(1, "segrid_stage: noise_on unknown at the rising CLK edge, %0t", $realtime);
                if (!is_finite(held))
                    $fatal(1, "segrid_stage: held output is not a number (vin %g V)", sample_vin);
                vout     <= held;
                vout_x16 <= sample_x16;
                vout_vin <= sample_vin;
            end
            x16 <= gain_captured;
        end
    end

endmodule

// ============================================================================
// segrid_stage_tb.sv          self-checking testbench of the stage model
// ============================================================================

`timescale 1ns/1ps

module segrid_stage_tb;

    import segrid_text_pkg::*;

    localparam real HALF_NS  = 1000.0;   // 500 kHz, 50 % duty
    localparam real READ_NS  = 0.001;    // outputs read 1 ps after an edge
    localparam real PI       = 3.14159265358979323846;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic gain  = 1'b1;
    int   seed  = 1;
    real  vin   = 0.0;

    // ------------------------------------------------------------ the five models
    // Each file name is one literal: Icarus 13 compiles a string parameter
    // given as a concatenation to a blank string, with exit status 0.
    real  vout_ideal, vout_finite, vout_nonlin, vout_slew, vout_noisy;
    real  vvin_ideal, vvin_finite, vvin_nonlin, vvin_slew, vvin_noisy;
    logic x16_ideal, x16_finite, x16_nonlin, x16_slew, x16_noisy;
    logic vx16_ideal, vx16_finite, vx16_nonlin, vx16_slew, vx16_noisy;

    segrid_stage #(.PARAMS("tests/cases/model_ideal.params")) ideal (
        .clk(clk), .rst_n(rst_n), .gain(gain), .noise_on(1'b0), .seed(seed), .vin(vin),
        .vout(vout_ideal), .x16(x16_ideal), .vout_x16(vx16_ideal), .vout_vin(vvin_ideal));
    segrid_stage #(.PARAMS("tests/cases/model_finite_gain.params")) finite (
        .clk(clk), .rst_n(rst_n), .gain(gain), .noise_on(1'b0), .seed(seed), .vin(vin),
        .vout(vout_finite), .x16(x16_finite), .vout_x16(vx16_finite), .vout_vin(vvin_finite));
    segrid_stage #(.PARAMS("tests/cases/model_nonlinear.params")) nonlinear (
        .clk(clk), .rst_n(rst_n), .gain(gain), .noise_on(1'b0), .seed(seed), .vin(vin),
        .vout(vout_nonlin), .x16(x16_nonlin), .vout_x16(vx16_nonlin), .vout_vin(vvin_nonlin));
    segrid_stage #(.PARAMS("tests/cases/model_slew.params")) slew (
        .clk(clk), .rst_n(rst_n), .gain(gain), .noise_on(1'b0), .seed(seed), .vin(vin),
        .vout(vout_slew), .x16(x16_slew), .vout_x16(vx16_slew), .vout_vin(vvin_slew));
    segrid_stage #(.PARAMS("tests/cases/model_noise.params")) noisy (
        .clk(clk), .rst_n(rst_n), .gain(gain), .noise_on(1'b1), .seed(seed), .vin(vin),
        .vout(vout_noisy), .x16(x16_noisy), .vout_x16(vx16_noisy), .vout_vin(vvin_noisy));

    // ------------------------------------------------------------ reporting
    int failures = 0;

    task automatic report(input string name, input bit pass, input string detail);
        $display("%s %-22s %s", pass ? "PASS" : "FAIL", name, detail);
        if (!pass) failures++;
    endtask

    function automatic real abs(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ------------------------------------------------------------ X, Z and NaN watch
    // Every output of every copy, 1 ps after each CLK edge while rst_n is high.
    int unknown_count = 0;
    int watched_edges = 0;

    // One bit at a time: $isunknown of a concatenation of three or more
    // bits reads 1 at times in Icarus 13 even when every bit is 0 or 1.
    function automatic bit known(logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    function automatic bit outputs_known();
        return known(x16_ideal) && known(x16_finite) && known(x16_nonlin)
            && known(x16_slew) && known(x16_noisy)
            && known(vx16_ideal) && known(vx16_finite) && known(vx16_nonlin)
            && known(vx16_slew) && known(vx16_noisy)
            && is_finite(vout_ideal) && is_finite(vout_finite) && is_finite(vout_nonlin)
            && is_finite(vout_slew) && is_finite(vout_noisy)
            && is_finite(vvin_ideal) && is_finite(vvin_finite) && is_finite(vvin_nonlin)
            && is_finite(vvin_slew) && is_finite(vvin_noisy);
    endfunction

    always @(clk) begin
        #(READ_NS);
        if (rst_n === 1'b1) begin
            watched_edges++;
            if (!outputs_known()) begin
                unknown_count++;
                if (unknown_count <= 5)
                    $display("      unknown or NaN output at %0t", $realtime);
            end
        end
    end

    // ------------------------------------------------------------ one run
    // Stimulus of the run and what each rising edge held.
    bit  stim_gain[$];
    real stim_vin[$];
    bit  held_x16[$], held_range_ff[$];
    real held_vin[$];
    real held_ideal[$], held_finite[$], held_nonlin[$], held_slew[$], held_noisy[$];
    int  reset_faults = 0;

    task automatic clear_run();
        stim_gain.delete(); stim_vin.delete();
        held_x16.delete(); held_range_ff.delete(); held_vin.delete();
        held_ideal.delete(); held_finite.delete(); held_nonlin.delete();
        held_slew.delete(); held_noisy.delete();
    endtask

    // Reset in phase 2 with the given seed, then check the reset state.
    task automatic reset_models(input int new_seed);
        seed = new_seed;
        rst_n = 1'b0;
        #(HALF_NS / 2.0);
        if (vout_ideal != 0.0 || vout_finite != 0.0 || vout_nonlin != 0.0
                || vout_slew != 0.0 || vout_noisy != 0.0
                || {x16_ideal, x16_finite, x16_nonlin, x16_slew, x16_noisy} !== 5'b11111
                || {vx16_ideal, vx16_finite, vx16_nonlin, vx16_slew, vx16_noisy} !== 5'b11111)
            reset_faults++;
        rst_n = 1'b1;
        #(HALF_NS / 2.0);
    endtask

    // Period k: rising edge with line k, falling edge samples it; the
    // rising edge of period k+1 holds it. One extra edge holds the last.
    task automatic play();
        for (int k = 0; k <= stim_vin.size(); k++) begin
            if (k < stim_vin.size()) begin
                gain = stim_gain[k];
                vin = stim_vin[k];
            end
            clk = 1'b1;
            #(READ_NS);
            if (k > 0) begin
                held_x16.push_back(vx16_ideal);
                held_range_ff.push_back(x16_ideal);
                held_vin.push_back(vvin_ideal);
                held_ideal.push_back(vout_ideal);
                held_finite.push_back(vout_finite);
                held_nonlin.push_back(vout_nonlin);
                held_slew.push_back(vout_slew);
                held_noisy.push_back(vout_noisy);
            end
            #(HALF_NS - READ_NS);
            clk = 1'b0;
            #(HALF_NS);
        end
    endtask

    // ------------------------------------------------------------ checks on a run
    // Range of period k by the one-period latency: x16 after reset, then the
    // GAIN of the line before.
    function automatic bit range_of(int k);
        return k == 0 ? 1'b1 : stim_gain[k - 1];
    endfunction

    int  exact_checked = 0, exact_faults = 0;

    task automatic check_exact();
        real expected;
        for (int k = 0; k < stim_vin.size(); k++) begin
            expected = (range_of(k) ? 16.0 : 4.0) * stim_vin[k];
            exact_checked++;
            if (held_x16[k] !== range_of(k) || held_vin[k] != stim_vin[k]
                    || held_ideal[k] != expected) begin
                exact_faults++;
                if (exact_faults <= 5)
                    $display("      period %0d: x16 %b vin %.12e held %.12e, expected x16 %b held %.12e",
                             k, held_x16[k], held_vin[k], held_ideal[k], range_of(k), expected);
            end
        end
    endtask

    // ------------------------------------------------------------ run 0: table
    // GAIN, vin and the range each sample must use, by hand: a GAIN change
    // taken at falling edge k is used from the sample of period k+1.
    bit  row_gain[$];
    real row_vin[$];
    bit  row_range[$];

    task automatic add_row(input bit g, input real v, input bit r);
        row_gain.push_back(g);
        row_vin.push_back(v);
        row_range.push_back(r);
    endtask

    task automatic fill_table();
        //      GAIN  vin            range
        add_row(1,  0.0625,         1);   // 0  reset range; slew: 1 V target
        add_row(1, -0.03125,        1);   // 1
        add_row(0,  0.125,          1);   // 2  x4 taken here; slew: 2 V target
        add_row(0,  0.25,           0);   // 3  x4 from here; slew: 1 V target
        add_row(0, -0.1875,         0);   // 4
        add_row(1,  0.5,            0);   // 5  x16 taken here (2 V at x4)
        add_row(1,  0.0078125,      1);   // 6  x16 from here; slew: 0.125 V
        add_row(0, -0.0625,         1);   // 7  x4 for one period
        add_row(1,  0.2421875,      0);   // 8  x4 sample
        add_row(1, -0.001953125,    1);   // 9
        add_row(1,  0.046875,       1);   // 10
        add_row(0,  0.0,            1);   // 11
        add_row(0, -0.24609375,     0);   // 12
        add_row(0,  0.123046875,    0);   // 13
        add_row(1, -0.0009765625,   0);   // 14
        add_row(1,  0.0390625,      1);   // 15
    endtask

    // ------------------------------------------------------------ closed forms
    // Linear OTA, complete settling: vout = ratio vin / (1 + c1/beta).
    localparam real FINITE_C1 = 1.0e-4;
    localparam real FINITE_BETA_X16 = 0.048;
    localparam real FINITE_BETA_X4 = 0.19;

    // Nonlinear file: the equation the held output must satisfy.
    localparam real NL_RATIO_X16 = 16.1, NL_RATIO_X4 = 4.02;
    localparam real NL_BETA_X16 = 0.048, NL_BETA_X4 = 0.19;
    localparam real NL_C1 = 1e-4, NL_C2 = 2e-5, NL_C3 = 3e-4, NL_C4 = -1e-5, NL_C5 = 5e-5;

    function automatic real nl_residual(bit range_x16, real v_in, real v);
        real e;
        e = NL_C1 * v + NL_C2 * v**2 + NL_C3 * v**3 + NL_C4 * v**4 + NL_C5 * v**5;
        return v + e / (range_x16 ? NL_BETA_X16 : NL_BETA_X4)
                 - (range_x16 ? NL_RATIO_X16 : NL_RATIO_X4) * v_in;
    endfunction

    // Slew file, phase 2 = 1 us, tau = 1/(2 pi 1 MHz), v_linear/beta = 0.2 V,
    // SR = 0.2 V / tau. By hand:
    //   1 V target:     slews 0.8 V in 4 tau, then 2 pi - 4 tau of decay
    //                   from 0.2 V: 1 - 0.2 exp(4 - 2 pi)
    //   2 V target:     still slewing at the edge: SR * 1 us = 0.4 pi
    //   0.125 V target: linear only: 0.125 (1 - exp(-2 pi))
    localparam real SLEW_1V   = 1.0 - 0.2 * 0.10195891844409757;   // 0.97960821631
    localparam real SLEW_2V   = 0.4 * PI;                          // 1.25663706144
    localparam real SLEW_SMALL = 0.125 * (1.0 - 0.0018674427317079893);

    // ------------------------------------------------------------ noise record
    localparam int  NOISE_PERIODS = 2000;      // per range
    localparam int  NOISE_SEED = 20240611;
    localparam real NOISE_X16 = 16.0 * 10e-6;   // ratio * vn of model_noise.params
    localparam real NOISE_X4  = 4.0 * 20e-6;

    real noise_run1[$], noise_run2[$], noise_run3[$];

    task automatic fill_noise_stimulus(input int periods);
        for (int k = 0; k < periods; k++) begin
            stim_gain.push_back(k < periods / 2);
            stim_vin.push_back(((k % 7) - 3) * 0.0078125);
        end
    endtask

    // ------------------------------------------------------------ main
    initial begin : main
        real expected, error, closed, worst;
        int  latency_faults, count, bad;
        real sum[2], sum_sq[2], sigma[2];
        int  n[2];

        // ---------------------------------------------------- run 0
        fill_table();
        clear_run();
        foreach (row_vin[k]) begin
            stim_gain.push_back(row_gain[k]);
            stim_vin.push_back(row_vin[k]);
        end
        #(HALF_NS / 2.0);
        reset_models(1);
        play();
        check_exact();

        // Latency against the hand table: the held range and the range
        // flip-flop after the holding edge (the GAIN of the line).
        latency_faults = 0;
        foreach (row_vin[k]) begin
            if (held_x16[k] !== row_range[k] || held_range_ff[k] !== row_gain[k]) begin
                latency_faults++;
                $display("      period %0d: held range %b range flip-flop %b, expected %b and %b",
                         k, held_x16[k], held_range_ff[k], row_range[k], row_gain[k]);
            end
        end
        report("gain_latency", latency_faults == 0 && row_vin.size() == held_x16.size(),
               $sformatf("%0d periods, x16->x4 at 2/3 and 7/8, x4->x16 at 5/6 and 8/9, %0d faults",
                         held_x16.size(), latency_faults));

        // Finite gain: sign and size of the gain error in both ranges.
        worst = 0.0;
        count = 0;
        bad = 0;
        foreach (row_vin[k]) begin
            if (row_vin[k] == 0.0) continue;
            closed = -(FINITE_C1 / (row_range[k] ? FINITE_BETA_X16 : FINITE_BETA_X4));
            closed = closed / (1.0 + abs(closed));
            error = held_finite[k] / ((row_range[k] ? 16.0 : 4.0) * row_vin[k]) - 1.0;
            count++;
            if (!(error < 0.0) || abs(error - closed) > 1e-4 * abs(closed)) bad++;
            if (row_range[k] && k == 0)
                $display("      x16 gain error %.6f %% (closed form %.6f %%)", 100.0 * error, 100.0 * closed);
            if (!row_range[k] && k == 3)
                $display("      x4 gain error %.6f %% (closed form %.6f %%)", 100.0 * error, 100.0 * closed);
        end
        report("finite_gain", bad == 0 && count > 0,
               $sformatf("%0d samples, error negative and within 1e-4 of -c1/beta/(1+c1/beta)", count));

        // Nonlinear OTA: the held output solves the charge balance.
        worst = 0.0;
        foreach (row_vin[k])
            if (abs(nl_residual(row_range[k], row_vin[k], held_nonlin[k])) > worst)
                worst = abs(nl_residual(row_range[k], row_vin[k], held_nonlin[k]));
        report("nonlinear_balance", worst < 1e-12 && held_nonlin.size() == row_vin.size(),
               $sformatf("largest residual %.3e V of vout + e(vout)/beta - ratio vin", worst));

        // Slewing: the three settling shapes against the hand values.
        bad = 0;
        if (abs(held_slew[0] - SLEW_1V) > 1e-9) bad++;     // x16, 1 V
        if (abs(held_slew[2] - SLEW_2V) > 1e-9) bad++;     // x16, 2 V
        if (abs(held_slew[3] - SLEW_1V) > 1e-9) bad++;     // x4, 1 V
        if (abs(held_slew[6] - SLEW_SMALL) > 1e-9) bad++;  // x16, 0.125 V
        $display("      held %.9f (1 V), %.9f (2 V), %.9f (x4, 1 V), %.9f (0.125 V)",
                 held_slew[0], held_slew[2], held_slew[3], held_slew[6]);
        report("slewing", bad == 0,
               $sformatf("expected %.9f, %.9f, %.9f, %.9f within 1 nV",
                         SLEW_1V, SLEW_2V, SLEW_1V, SLEW_SMALL));

        // ---------------------------------------------------- runs 1 to 3: noise
        for (int run = 1; run <= 3; run++) begin
            clear_run();
            fill_noise_stimulus(run == 3 ? 200 : 2 * NOISE_PERIODS);
            reset_models(run == 3 ? NOISE_SEED + 1 : NOISE_SEED);
            play();
            check_exact();
            foreach (held_noisy[k])
                case (run)
                    1: noise_run1.push_back(held_noisy[k]);
                    2: noise_run2.push_back(held_noisy[k]);
                    3: noise_run3.push_back(held_noisy[k]);
                endcase
            if (run == 1) begin
                for (int r = 0; r < 2; r++) begin sum[r] = 0.0; sum_sq[r] = 0.0; n[r] = 0; end
                foreach (held_noisy[k]) begin
                    error = held_noisy[k] - (held_x16[k] ? 16.0 : 4.0) * held_vin[k];
                    sum[held_x16[k]] += error;
                    sum_sq[held_x16[k]] += error * error;
                    n[held_x16[k]]++;
                end
                for (int r = 0; r < 2; r++)
                    sigma[r] = $sqrt((sum_sq[r] - sum[r] * sum[r] / n[r]) / (n[r] - 1));
            end
        end

        bad = 0;
        if (noise_run1.size() != 2 * NOISE_PERIODS || noise_run2.size() != 2 * NOISE_PERIODS)
            bad++;
        else
            foreach (noise_run1[k])
                if (noise_run1[k] != noise_run2[k]) bad++;
        report("noise_same_seed", bad == 0,
               $sformatf("%0d samples of two runs with seed %0d, %0d differ",
                         noise_run1.size(), NOISE_SEED, bad));

        count = 0;
        foreach (noise_run3[k])
            if (noise_run3[k] != noise_run1[k]) count++;
        report("noise_other_seed", noise_run3.size() > 0 && count > noise_run3.size() / 2,
               $sformatf("%0d of %0d samples differ with seed %0d",
                         count, noise_run3.size(), NOISE_SEED + 1));

        report("noise_sigma_x16", n[1] >= NOISE_PERIODS - 1 && abs(sigma[1] / NOISE_X16 - 1.0) <= 0.1,
               $sformatf("%0d samples, sigma %.3f uV, expected %.3f uV", n[1], 1e6 * sigma[1], 1e6 * NOISE_X16));
        report("noise_sigma_x4", n[0] >= NOISE_PERIODS - 1 && abs(sigma[0] / NOISE_X4 - 1.0) <= 0.1,
               $sformatf("%0d samples, sigma %.3f uV, expected %.3f uV", n[0], 1e6 * sigma[0], 1e6 * NOISE_X4));

        // ---------------------------------------------------- every run
        report("ideal_exact", exact_faults == 0 && exact_checked > 0,
               $sformatf("%0d held outputs == 16 vin or 4 vin, %0d faults", exact_checked, exact_faults));
        report("reset_state", reset_faults == 0,
               $sformatf("4 resets to vout 0 and x16, %0d faults", reset_faults));
        report("no_unknown", unknown_count == 0 && watched_edges > 0,
               $sformatf("%0d CLK edges, %0d with an X, Z or NaN output", watched_edges, unknown_count));

        if (failures != 0)
            $fatal(1, "segrid_stage_tb: %0d checks failed", failures);
        $display("PASS segrid_stage_tb: all checks");
        $finish;
    end

endmodule

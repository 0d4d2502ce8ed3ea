// ============================================================================
// segrid_stage_run.sv         driver of the stage model for other programs
// ============================================================================

`timescale 1ns/1ps

module segrid_stage_run;

    import segrid_text_pkg::*;

    localparam real HOLD_READ_NS = 0.001;   // read the held output 1 ps after the edge

    logic clk;
    logic rst_n;
    logic gain;
    logic noise_on;
    int   seed;
    real  vin;
    real  vout;
    logic x16;
    logic vout_x16;
    real  vout_vin;

    segrid_stage stage (
        .clk      (clk),
        .rst_n    (rst_n),
        .gain     (gain),
        .noise_on (noise_on),
        .seed     (seed),
        .vin      (vin),
        .vout     (vout),
        .x16      (x16),
        .vout_x16 (vout_x16),
        .vout_vin (vout_vin)
    );

    // ------------------------------------------------------------ parsing
    // Only blanks before a "#".
    function automatic bit is_comment(string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#") return 1;
            if (line[i] != " " && line[i] != "\t") return 0;
        end
        return 0;
    endfunction

    // ------------------------------------------------------------ stimulus
    bit  stim_gain[$];
    real stim_vin[$];

    task automatic read_stimulus(input string file);
        int    fd, line_no, count;
        string line, gain_text, vin_text, extra;
        real   value;
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "segrid_stage_run: cannot open stimulus file '%s'", file);
        line_no = 0;
        while ($fgets(line, fd) > 0) begin
            line_no++;
            if (is_comment(line))
                continue;
            line = trim_end(line);
            gain_text = ""; vin_text = ""; extra = "";
            count = $sscanf(line, "%s %s %s", gain_text, vin_text, extra);
            if (count != 2)
                $fatal(1, "segrid_stage_run: %s:%0d: expected 'gain vin', got '%s'",
                       file, line_no, line);
            if (gain_text != "0" && gain_text != "1")
                $fatal(1, "segrid_stage_run: %s:%0d: gain must be 0 or 1, got '%s'",
                       file, line_no, gain_text);
            if (!is_number(vin_text) || $sscanf(vin_text, "%f", value) != 1 || !is_finite(value))
                $fatal(1, "segrid_stage_run: %s:%0d: vin is not a number: '%s'",
                       file, line_no, vin_text);
            stim_gain.push_back(gain_text == "1");
            stim_vin.push_back(value);
        end
        $fclose(fd);
    endtask

    // ------------------------------------------------------------ run
    initial begin : run
        string params_file, stimulus_file, output_file, text;
        int    noise_flag, periods, out_fd;
        real   period_ns, half_ns;

        clk = 1'b0;
        rst_n = 1'b0;
        gain = 1'b1;
        vin = 0.0;

        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "segrid_stage_run: +params=FILE is required");
        if (!$value$plusargs("stimulus=%s", stimulus_file))
            $fatal(1, "segrid_stage_run: +stimulus=FILE is required");
        if (!$value$plusargs("output=%s", output_file))
            $fatal(1, "segrid_stage_run: +output=FILE is required");

        noise_flag = 0;
        if ($value$plusargs("noise=%s", text)) begin
            if (text != "0" && text != "1")
                $fatal(1, "segrid_stage_run: +noise must be 0 or 1, got '%s'", text);
            noise_flag = text == "1";
        end
        noise_on = noise_flag ? 1'b1 : 1'b0;

        seed = 1;
        if ($value$plusargs("seed=%s", text))
            if (!is_integer(text) || text.len() > 10 || $sscanf(text, "%d", seed) != 1)
                $fatal(1, "segrid_stage_run: +seed must be an integer, got '%s'", text);

        period_ns = 2000.0;
        if ($value$plusargs("period_ns=%s", text))
            if (!is_number(text) || $sscanf(text, "%f", period_ns) != 1 || !(period_ns >= 0.01))
                $fatal(1, "segrid_stage_run: +period_ns must be a number >= 0.01, got '%s'", text);
        half_ns = period_ns / 2.0;

        read_stimulus(stimulus_file);
        if (stim_vin.size() == 0)
            $fatal(1, "segrid_stage_run: %s holds no stimulus line", stimulus_file);
        if ($value$plusargs("periods=%s", text)) begin
            if (!is_integer(text) || text.len() > 9 || $sscanf(text, "%d", periods) != 1 || periods < 1)
                $fatal(1, "segrid_stage_run: +periods must be a positive integer, got '%s'", text);
            if (stim_vin.size() != periods)
                $fatal(1, "segrid_stage_run: %s holds %0d stimulus lines, +periods=%0d",
                       stimulus_file, stim_vin.size(), periods);
        end

        out_fd = $fopen(output_file, "w");
        if (out_fd == 0)
            $fatal(1, "segrid_stage_run: cannot write '%s'", output_file);

        // Reset through the first half period, released in phase 2.
        #(half_ns / 2.0) rst_n = 1'b1;
        #(half_ns / 2.0);

        // Period k: rising edge with its stimulus, falling edge samples;
        // the rising edge of period k+1 holds it.
        for (int k = 0; k <= stim_vin.size(); k++) begin
            if (k < stim_vin.size()) begin
                gain = stim_gain[k];
                vin = stim_vin[k];
            end
            clk = 1'b1;
            if (k > 0) begin
                #(HOLD_READ_NS);
                if ((vout_x16 !== 1'b0 && vout_x16 !== 1'b1) || !is_finite(vout) || !is_finite(vout_vin))
                    $fatal(1, "segrid_stage_run: period %0d: unknown or NaN output", k - 1);
                $fdisplay(out_fd, "%0d %0d %.12e %.12e", k - 1, vout_x16, vout_vin, vout);
                if (k == stim_vin.size())
                    break;
                #(half_ns - HOLD_READ_NS);
            end else begin
                #(half_ns);
            end
            clk = 1'b0;
            #(half_ns);
        end
        $fclose(out_fd);
        $finish;
    end

endmodule

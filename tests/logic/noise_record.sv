// Noise record: frames of the channel model with the input-referred noise on det
//
// One channel_logic drives one channel_model with the model's default
// parameters. After calibration, two noise-free frames at 9 and 11 nA give
// out's gain in V/A, and then photocurrent carries 10 nA plus seeded noise
// samples, one per 1.25 us step, from the file that +samples names. The
// samples follow the input-referred density of the noise run at typical; the
// file that +expectation names holds the record's length, the frame noise
// that the density gives through the model's frame weight, and the rms of the
// same samples through that weight. Each frame's out is read 1 us into the
// next frame reset period, while out_valid is high. The bench refers the rms
// of out over the frames to the input and compares it with the expectation;
// it writes a summary to the file that +summary names.
`timescale 1ns / 1ps

module noise_record;
    localparam real Period = 25000.0;      // ns, 40 kHz
    localparam int FramePeriods = 33;
    localparam real StepNs = 1250.0;       // a tenth of a clk half-period
    localparam int FrameSteps = 660;       // steps in one frame
    localparam int MinFrames = 2000;
    localparam real SignalA = 10.0e-9;
    localparam real LowA = 9.0e-9;
    localparam real HighA = 11.0e-9;
    localparam int ProgressFrames = 200;
    // The gain from two frames and from the equations agree to rounding.
    localparam real GainTolerance = 1.0e-6;
    // The bench and the replay of the samples differ only in rounding and in
    // the text of the samples file, 11 digits.
    localparam real ReplayTolerance = 1.0e-6;
    // Allow five standard errors of an rms over independent frames, 1 / sqrt(2 (N - 1)).
    localparam real StandardErrors = 5.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [5:0] trim;
    logic       half, cal, ctia_rst, ctia_pre;
    logic       strobe, cal_done, out_valid;
    real        photocurrent = 0.0;
    real        out, bias;
    real        noise[];
    real        outputs[];
    int         misses = 0;

    // expectation, from the file that +expectation names
    int  frames = 0;
    int  sample_count = 0;
    real step_ns = 0.0;
    int  frame_steps = 0;
    int  seed = 0;
    real lpf_fraction = 0.0;
    real band_low_hz = 0.0;
    real band_high_hz = 0.0;
    real white_a = 0.0;
    real expected_rms_a = 0.0;
    real sinc_rms_a = 0.0;
    real generator_rms_a = 0.0;
    real replay_rms_a = 0.0;
    real estimate_rms_a = 0.0;

    // run the channel on the model's defaults
    channel_pair pair (.test_load(1'b0), .test_code(6'd0), .*);

    // run 40 kHz clock
    always #(Period / 2.0) clk = ~clk;

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Model's gain on a constant current in V/A
    // The low-pass takes 32 samples at the falling edges, (k - 1/2) periods
    // into the ramp, and the k-th weighs f (1 - f)^(32 - k) in the result.
    function automatic real model_gain();
        real weighted;
        weighted = 0.0;
        for (int k = 1; k <= FramePeriods - 1; k++)
            weighted += pair.analog.model.LpfFraction
                        * (1.0 - pair.analog.model.LpfFraction) ** (FramePeriods - 1 - k)
                        * (k - 0.5) * Period * 1e-9;
        return pair.analog.model.CdsGain * pair.analog.model.OtaGain / (1.0 + pair.analog.model.OtaGain)
               / pair.analog.model.CintF * weighted;
    endfunction

    // Read the expectation
    task automatic read_expectation(input string path);
        int    file, code;
        string name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("noise_record: cannot open %s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            code = $fscanf(file, "%s = %f\n", name, value);
            if (code != 2) begin
                $display("noise_record: %s: unreadable line after %s", path, name);
                $fatal(1);
            end
            if (!finite(value)) begin
                misses++;
                $display("miss: %s = %g in %s is not finite", name, value, path);
            end
            if (name == "frames") frames = int'(value);
            else if (name == "samples") sample_count = int'(value);
            else if (name == "step_ns") step_ns = value;
            else if (name == "frame_samples") frame_steps = int'(value);
            else if (name == "seed") seed = int'(value);
            else if (name == "lpf_fraction") lpf_fraction = value;
            else if (name == "band_low_hz") band_low_hz = value;
            else if (name == "band_high_hz") band_high_hz = value;
            else if (name == "white_a") white_a = value;
            else if (name == "expected_rms_a") expected_rms_a = value;
            else if (name == "sinc_rms_a") sinc_rms_a = value;
            else if (name == "generator_rms_a") generator_rms_a = value;
            else if (name == "replay_rms_a") replay_rms_a = value;
            else if (name == "estimate_rms_a") estimate_rms_a = value;
        end
        $fclose(file);
        if (frames < 2 || sample_count < 1 || step_ns <= 0.0 || !(expected_rms_a > 0.0)
            || !(replay_rms_a > 0.0)) begin
            $display("noise_record: %s lacks the frames, the samples, the step or the expected rms", path);
            $fatal(1);
        end
    endtask

    // Read the noise samples
    task automatic read_samples(input string path);
        int  file, code, count;
        real value;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("noise_record: cannot open %s", path);
            $fatal(1);
        end
        noise = new[sample_count];
        count = 0;
        while (count < sample_count) begin
            code = $fscanf(file, "%f\n", value);
            if (code != 1) break;
            if (!finite(value)) begin
                misses++;
                $display("miss: sample %0d in %s is not finite", count, path);
            end
            noise[count] = value;
            count++;
        end
        $fclose(file);
        if (count < sample_count) begin
            misses++;
            $display("miss: %s holds %0d samples of %0d", path, count, sample_count);
            noise = new[count] (noise);
        end
    endtask

    // Play 10 nA plus the samples, one per step
    task automatic play();
        foreach (noise[k]) begin
            photocurrent = SignalA + noise[k];
            #(StepNs);
        end
        photocurrent = SignalA;
    endtask

    initial begin
        real   horizon_ns, out_low, out_high, gain, equation_gain, mean, spread, rms, ratio, limit;
        real   replay_ratio, value;
        int    recorded;
        string expectation_path, samples_path, path;
        int    file;
        rst_n <= 1'b0;  // after time-0 processes start waiting
        if (!$value$plusargs("expectation=%s", expectation_path))
            expectation_path = "build/model/noise_expected.txt";
        if (!$value$plusargs("samples=%s", samples_path))
            samples_path = "build/model/noise_current.txt";

        // check the expectation against the bench and the model
        read_expectation(expectation_path);
        $display("noise_record: %0d frames, %0d samples of %0.2f us, seed %0d", frames, sample_count,
                 step_ns / 1e3, seed);
        if (frames < MinFrames) begin
            misses++;
            $display("miss: the record holds %0d frames, fewer than %0d", frames, MinFrames);
        end
        if (step_ns != StepNs || frame_steps != FrameSteps) begin
            misses++;
            $display("miss: samples of %0.1f ns, %0d a frame, the bench plays %0.1f ns, %0d a frame",
                     step_ns, frame_steps, StepNs, FrameSteps);
        end
        if (magnitude(lpf_fraction - pair.analog.model.LpfFraction) > 1e-12) begin
            misses++;
            $display("miss: the expectation takes LpfFraction %g, the model %g", lpf_fraction,
                     pair.analog.model.LpfFraction);
        end
        if (sample_count < (frames + 1) * FrameSteps) begin
            misses++;
            $display("miss: %0d samples hold fewer than %0d frames", sample_count, frames + 1);
        end
        $display("noise_record: reading %s", samples_path);
        read_samples(samples_path);
        outputs = new[frames];

        #(10100.0);
        rst_n = 1'b1;
        horizon_ns = (frames + 6) * FramePeriods * Period + 1.0e6;
        fork
            begin
                #(horizon_ns);
                $display("miss: frames did not end by %0.1f ms", horizon_ns / 1e6);
                $display("misses = %0d", misses + 1);
                $finish;
            end
        join_none
        wait (cal_done === 1'b1);
        #1;
        $display("noise_record: calibrated to code %0d, bias %0.2f uV", trim, bias * 1e6);

        // take the gain from two noise-free frames
        @(posedge ctia_pre);
        #1000;
        photocurrent = LowA;
        @(posedge ctia_pre);
        #1000;
        out_low = out;
        photocurrent = HighA;
        @(posedge ctia_pre);
        fork
            play();
        join_none
        #1000;
        out_high = out;
        gain = (out_high - out_low) / (HighA - LowA);
        equation_gain = model_gain();
        $display("noise_record: gain %0.4f mV/nA from frames at 9 and 11 nA, %0.4f mV/nA from the equations",
                 gain * 1e-6, equation_gain * 1e-6);
        if (!finite(gain) || magnitude(gain / equation_gain - 1.0) > GainTolerance) begin
            misses++;
            $display("miss: gain %g V/A from the frames, %g V/A from the equations", gain, equation_gain);
        end

        // record the frames
        recorded = 0;
        for (int frame = 0; frame < frames; frame++) begin
            @(posedge ctia_pre);
            #1000;
            outputs[frame] = out;
            recorded++;
            if (!finite(out)) begin
                misses++;
                $display("miss: out of frame %0d is not finite", frame);
            end
            if (out_valid !== 1'b1) begin
                misses++;
                $display("miss: out_valid 1 after frame %0d, found %b", frame, out_valid);
            end
            if ((frame + 1) % ProgressFrames == 0)
                $display("at %7.1f ms: %4d of %0d frames, out %0.5f V", $realtime / 1e6, frame + 1, frames,
                         out);
        end
        disable fork;
        if (recorded < MinFrames) begin
            misses++;
            $display("miss: %0d frames recorded, fewer than %0d", recorded, MinFrames);
        end

        // refer the rms of out to the input
        mean = 0.0;
        foreach (outputs[k]) mean += outputs[k] / frames;
        spread = 0.0;
        foreach (outputs[k]) spread += (outputs[k] - mean) * (outputs[k] - mean);
        rms = $sqrt(spread / (frames - 1)) / gain;
        ratio = rms / expected_rms_a;
        limit = StandardErrors / $sqrt(2.0 * (frames - 1));
        replay_ratio = rms / replay_rms_a;
        if (!finite(rms) || !finite(ratio)) begin
            misses++;
            $display("miss: rms %g A against %g A is not finite", rms, expected_rms_a);
        end else if (magnitude(ratio - 1.0) > limit) begin
            misses++;
            $display("miss: rms %0.4g pA is %0.4f of the expected %0.4g pA, beyond 1 +- %0.4f", rms * 1e12,
                     ratio, expected_rms_a * 1e12, limit);
        end
        if (!(magnitude(replay_ratio - 1.0) <= ReplayTolerance)) begin
            misses++;
            $display("miss: rms %0.6g pA, the samples through the frame weight %0.6g pA", rms * 1e12,
                     replay_rms_a * 1e12);
        end

        // write summary
        if (!$value$plusargs("summary=%s", path)) path = "build/model/noise_record.txt";
        file = $fopen(path, "w");
        $fdisplay(file, "Noise record on the channel model");
        $fdisplay(file, "");
        $fdisplay(file, "%0d frames after calibration to code %0d, bias %0.2f uV, with 10 nA plus noise on",
                  frames, trim, bias * 1e6);
        $fdisplay(file, "photocurrent: %0d samples of %0.2f us, seed %0d, from a white level of %0.3f pA/rtHz",
                  sample_count, step_ns / 1e3, seed, white_a * 1e12);
        $fdisplay(file, "and first-order sources fitted to the noise run's input-referred density at typical,");
        $fdisplay(file, "%0.1f Hz to %0.1f kHz. out is read 1 us into the next frame reset period, with", band_low_hz,
                  band_high_hz / 1e3);
        $fdisplay(file, "out_valid high, and referred to the input through the gain of noise-free frames.");
        $fdisplay(file, "The allowed ratio is five standard errors of an rms over N independent frames; the");
        $fdisplay(file, "1/f part correlates neighbouring frames by about 2 %%, which widens the spread by");
        $fdisplay(file, "about a tenth.");
        $fdisplay(file, "");
        $fdisplay(file, "frames                                         %0d", frames);
        $fdisplay(file, "gain from frames at 9 and 11 nA                %0.4f mV/nA", gain * 1e-6);
        $fdisplay(file, "gain from the model's equations                %0.4f mV/nA", equation_gain * 1e-6);
        $fdisplay(file, "rms of out over the frames, input-referred     %0.3f pA", rms * 1e12);
        $fdisplay(file, "expected, the density through the frame weight %0.3f pA", expected_rms_a * 1e12);
        $fdisplay(file, "ratio                                          %0.4f", ratio);
        $fdisplay(file, "allowed ratio, 1 +- 5 / sqrt(2 (N - 1))        %0.4f to %0.4f", 1.0 - limit, 1.0 + limit);
        $fdisplay(file, "the samples through the frame weight           %0.3f pA", replay_rms_a * 1e12);
        $fdisplay(file, "rms over the samples through the frame weight  %0.9f", replay_ratio);
        $fdisplay(file, "the generator through the frame weight         %0.3f pA", generator_rms_a * 1e12);
        $fdisplay(file, "the density through sinc^2, T = 800 us         %0.3f pA", sinc_rms_a * 1e12);
        if (estimate_rms_a > 0.0)
            $fdisplay(file, "noise estimate, 0.1 Hz to 10 MHz, sinc^2       %0.3f pA", estimate_rms_a * 1e12);
        $fdisplay(file, "misses                                         %0d", misses);
        $fclose(file);
        $display("summary in %s", path);
        $display("frames = %0d", recorded);
        $display("rms_pa = %0.4g", rms * 1e12);
        $display("expected_pa = %0.4g", expected_rms_a * 1e12);
        $display("ratio = %0.4f", ratio);
        $display("ratio_limit = %0.4f", limit);
        $display("replay_pa = %0.4g", replay_rms_a * 1e12);
        $display("replay_ratio = %0.9f", replay_ratio);
        $display("gain_mv_per_na = %0.4f", gain * 1e-6);
        $display("misses = %0d", misses);
        $finish;
    end
endmodule

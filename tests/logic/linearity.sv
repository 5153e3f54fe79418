// Linearity: frames from 0 to 20 nA in 0.25 nA on the channel model
//
// One channel_logic drives one channel_model with the model's default
// parameters, its offsets and kick among them. After calibration the photocurrent steps by 0.25 nA at every frame
// reset period, and the frame's result is read 1 us into the next reset
// period, while out_valid is high. The bench fits a least-squares line of out
// against the current and prints the integral nonlinearity in percent of the
// span, the slope, out in the dark and the largest departure from the model's
// equations (I T / Cint through the low-pass and the CDS). It writes a summary
// to the file that +summary names.
`timescale 1ns / 1ps

module linearity;
    localparam real Period = 25000.0;      // ns, 40 kHz
    localparam int FramePeriods = 33;
    localparam int Steps = 81;             // 0 to 20 nA
    localparam real StepA = 0.25e-9;
    localparam real HorizonNs = (Steps + 3) * FramePeriods * Period + 400.0e3;
    // The closed form drops terms under 1e-17 V, and one clk edge of
    // integration moves out by more than 0.5 mV even in the dark.
    localparam real ToleranceV = 1.0e-6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [5:0] trim;
    logic       half, cal, ctia_rst, ctia_pre;
    logic       strobe, cal_done, out_valid;
    real        photocurrent = 0.0;
    real        out, bias;
    real        outputs[Steps];
    int         misses = 0;

    // run the channel on the model's defaults
    channel_pair pair (.test_load(1'b0), .test_code(6'd0), .*);

    // run 40 kHz clock
    always #(Period / 2.0) clk = ~clk;

    // Model's frame result at the loaded code
    // The low-pass takes 32 samples at the falling edges, (k - 1/2) periods
    // into the ramp, and lags a rising ramp by (1 - f) / f periods.
    function automatic real expected_out(input real current);
        real total, rise, lag;
        total = current + pair.analog.model.DarkA
                - (pair.analog.model.BufferOffsetV + pair.analog.model.TrimLsbV * (real'(trim) - 32.0))
                  / pair.analog.model.DetectorOhm;
        rise = total * Period * 1e-9 / pair.analog.model.CintF
               * pair.analog.model.OtaGain / (1.0 + pair.analog.model.OtaGain);
        lag = (1.0 - pair.analog.model.LpfFraction) / pair.analog.model.LpfFraction;
        return pair.analog.model.VrefV
               + pair.analog.model.CdsGain * (pair.analog.model.PrechargeV - pair.analog.model.LpfLevelV
                                              + rise * ((FramePeriods - 1) - 0.5 - lag));
    endfunction

    initial begin
        real   mean_x, mean_y, spread, slope, intercept, deviation, worst, inl, departure;
        real   deviations[Steps];
        string path;
        int    file;
        rst_n <= 1'b0;  // after time-0 processes start waiting
        #(10100.0);
        rst_n = 1'b1;
        fork
            begin
                #(HorizonNs);
                $display("miss: frames did not end by %0.1f ms", HorizonNs / 1e6);
                $display("misses = 1");
                $finish;
            end
        join_none
        wait (cal_done === 1'b1);
        #1;
        $display("linearity: calibrated to code %0d, bias %0.2f uV", trim, bias * 1e6);

        // step the current at each frame reset
        for (int frame = 0; frame <= Steps; frame++) begin
            @(posedge ctia_pre);
            #1000;
            if (frame > 0) begin
                outputs[frame - 1] = out;
                if (out_valid !== 1'b1) begin
                    misses++;
                    $display("miss: out_valid 1 at frame reset %0d, found %b", frame, out_valid);
                end
            end
            if (frame < Steps) photocurrent = StepA * frame;
            if (frame % 10 == 0 && frame > 0)
                $display("at %5.1f ms: %2d of %0d frames, out %0.5f V at %5.2f nA", $realtime / 1e6,
                         frame, Steps, outputs[frame - 1], StepA * (frame - 1) * 1e9);
        end
        disable fork;

        // fit a least-squares line
        mean_x = 0.0;
        mean_y = 0.0;
        for (int k = 0; k < Steps; k++) begin
            mean_x += StepA * k / Steps;
            mean_y += outputs[k] / Steps;
        end
        spread = 0.0;
        slope = 0.0;
        for (int k = 0; k < Steps; k++) begin
            spread += (StepA * k - mean_x) * (StepA * k - mean_x);
            slope  += (StepA * k - mean_x) * (outputs[k] - mean_y);
        end
        slope = slope / spread;
        intercept = mean_y - slope * mean_x;
        worst = 0.0;
        departure = 0.0;
        for (int k = 0; k < Steps; k++) begin
            deviations[k] = outputs[k] - (intercept + slope * StepA * k);
            deviation = deviations[k] < 0.0 ? -deviations[k] : deviations[k];
            if (deviation > worst) worst = deviation;
            deviation = outputs[k] - expected_out(StepA * k);
            if (deviation < 0.0) deviation = -deviation;
            if (deviation > departure) departure = deviation;
            if (deviation > ToleranceV) begin
                misses++;
                $display("miss: out %0.6f V at %0.2f nA, found %0.6f V", expected_out(StepA * k),
                         StepA * k * 1e9, outputs[k]);
            end
            if (k > 0 && outputs[k] <= outputs[k - 1]) begin
                misses++;
                $display("miss: out rising at %0.2f nA, found %0.6f after %0.6f V", StepA * k * 1e9,
                         outputs[k], outputs[k - 1]);
            end
        end
        inl = 100.0 * worst / (outputs[Steps - 1] - outputs[0]);

        // write summary
        if (!$value$plusargs("summary=%s", path)) path = "build/model/linearity.txt";
        file = $fopen(path, "w");
        $fdisplay(file, "Linearity on the channel model");
        $fdisplay(file, "");
        $fdisplay(file, "%0d frames from 0 to %0.1f nA in %0.2f nA after calibration to code %0d, bias %0.2f uV.",
                  Steps, StepA * (Steps - 1) * 1e9, StepA * 1e9, trim, bias * 1e6);
        $fdisplay(file, "out is read 1 us into the next frame reset period, with out_valid high.");
        $fdisplay(file, "");
        $fdisplay(file, "INL against the least-squares line   %0.3g %% of the span", inl);
        $fdisplay(file, "slope                                %0.4f mV/nA", slope * 1e-9 * 1e3);
        $fdisplay(file, "out at 0 nA                          %0.5f V", outputs[0]);
        $fdisplay(file, "span from 0 to 20 nA                 %0.5f V", outputs[Steps - 1] - outputs[0]);
        $fdisplay(file, "largest departure from the equations %0.3g uV", departure * 1e6);
        $fdisplay(file, "misses                               %0d", misses);
        $fdisplay(file, "");
        $fdisplay(file, "current (nA)   out (V)    from the line (uV)");
        for (int k = 0; k < Steps; k += 10)
            $fdisplay(file, "%8.2f      %0.6f   %10.3g", StepA * k * 1e9, outputs[k], deviations[k] * 1e6);
        $fclose(file);
        $display("summary in %s", path);
        $display("frames = %0d", Steps);
        $display("inl_pct = %0.3g", inl);
        $display("slope_mv_per_na = %0.4f", slope * 1e-9 * 1e3);
        $display("out_dark_v = %0.5f", outputs[0]);
        $display("departure_uv = %0.3g", departure * 1e6);
        $display("misses = %0d", misses);
        $finish;
    end
endmodule

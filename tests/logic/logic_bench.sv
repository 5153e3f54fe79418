// Logic bench: the channel logic around the channel model
//
// Each lane is one channel_logic driving one channel_model with its own buffer
// offset, comparator offset and rst_n release time. The model's offsets are
// parameters, so every pair of offsets is a lane of its own, and all lanes
// run side by side on one 40 kHz clk. Every model has the comparator kick on
// at 1 mV, the comparator's limit.
//   sweep lanes  buffer offset -900 to +900 uV in 15 uV, beyond both ends of
//                the trim range, at comparator offsets -0.7, 0 and +0.7 mV:
//                calibration and the first frame reset
//   frame lanes  buffer offset -450 to +450 uV in 225 uV at the same
//                comparator offsets: calibration, then 11 frame reset periods
//                with the photocurrent at 0, 5, 10, 15 and 20 nA for two
//                frames each
//   load lanes   test_code loaded at six falling edges of the calibration,
//                then the same frames
// Every failed check prints a line starting "miss:" and counts in failures.
// A lane that misses no check passes.
`timescale 1ns / 1ps

// One channel: the logic, the model and the lane's checks
module logic_bench_lane #(
    parameter real BufferOffsetV = 0.0,
    parameter real ComparatorOffsetV = 0.0,
    parameter real ComparatorKickV = 0.0,
    parameter real ReleaseNs = 10100.0,
    parameter int LoadEdge = 0,            // load at this falling edge after step 1, 0 for none
    parameter logic [5:0] LoadCode = 6'd0,
    parameter bit RunFrames = 1'b1,        // run the frames, else stop at the first frame reset
    parameter real TickNs = 1000.0
) (
    input logic clk,
    input logic timeout
);
    localparam real Period = 25000.0;      // ns, 40 kHz
    localparam int FramePeriods = 33;
    localparam int Frames = 10;            // frame results read, two at each current
    localparam real CurrentStepA = 5.0e-9;
    // Timing of the Operation section of the datasheet: six steps of two
    // periods from the synchroniser's edge, the sixth decision half a period
    // before the end of the last step.
    localparam real CalDoneNs = 11.5 * Period;
    // rst_n released just after a rising edge waits a whole period for the
    // synchroniser. With rst_n 10 us after the supply, as in the reset test,
    // this is the 322.5 us after the supply of design review R9.
    localparam real CalLimitNs = Period + CalDoneNs;
    // The closed form below drops terms of (1 - LpfFraction)^32, under
    // 1e-17 V, and the model's rounding stays under 1e-12 V. One clk edge of
    // integration moves out by more than 0.5 mV even in the dark, and 1 ns by
    // about 1 uV at 20 nA.
    localparam real OutToleranceV = 1.0e-6;
    // The model is linear inside its swing, so only rounding shows here.
    localparam real InlLimitPercent = 0.01;
    // Either code may win where the offset sits on a decision level.
    localparam real TieLsb = 1.0e-6;

    logic       rst_n;
    logic       running = 1'b1;            // lane clock on
    logic       lane_clk;
    logic       test_load = 1'b0;
    logic [5:0] test_code = LoadCode;
    real        photocurrent = 0.0;
    logic [5:0] trim;
    logic       half, cal, ctia_rst, ctia_pre;
    logic       strobe, cal_done, out_valid;
    real        out, bias;

    assign lane_clk = clk && running;

    // run the logic and the model on the lane clock
    channel_pair #(.Override(1'b1), .BufferOffsetV(BufferOffsetV), .ComparatorOffsetV(ComparatorOffsetV),
                   .ComparatorKickV(ComparatorKickV), .TickNs(TickNs)) pair (.clk(lane_clk), .*);

    string      name;
    int         failures = 0;
    int         strobes = 0;               // strobes before cal_done
    int         late_strobes = 0;          // strobes after cal_done
    int         valid_count = 0;
    int         reset_starts = 0;          // frame reset periods begun
    int         unsteady = 0;              // changes of out while out_valid is high
    realtime    first_move = -1.0;
    realtime    release_time;
    realtime    step_one = -1.0;
    realtime    done_time = -1.0;
    realtime    last_reset_start = -1.0;
    realtime    valid_rise = -1.0;
    logic [5:0] loaded;
    real        outputs[Frames];
    real        means[5];                  // out at each current, mean of two frames

    // Count a failed check
    task automatic check(input bit ok, input string text);
        if (!ok) begin
            failures++;
            logic_bench.failures++;
            $display("miss: %s: %s", name, text);
        end
    endtask

    function automatic bit same_time(input realtime a, input realtime b);
        return a - b < 0.001 && b - a < 0.001;
    endfunction

    // Trial level of the search: a code is kept while it lies below it
    function automatic real decision_level();
        real offset;
        offset = BufferOffsetV + ComparatorOffsetV / pair.sensitivity(Period);
        return 32.0 + (pair.analog.model.HalfStepV - offset) / pair.analog.model.TrimLsbV;
    endfunction

    // Current out of det in frames, at the loaded code
    function automatic real frame_current(input real current);
        return current + pair.analog.model.DarkA
               - (BufferOffsetV + pair.analog.model.TrimLsbV * (real'(loaded) - 32.0))
                 / pair.analog.model.DetectorOhm;
    endfunction

    // CTIA rise over one period
    function automatic real period_rise(input real current);
        return frame_current(current) * Period * 1e-9 / pair.analog.model.CintF
               * pair.analog.model.OtaGain / (1.0 + pair.analog.model.OtaGain);
    endfunction

    // Model's frame result: I T / Cint through the low-pass and the CDS
    // The low-pass takes 32 samples at the falling edges, (k - 1/2) periods
    // into the ramp, and lags a rising ramp by (1 - f) / f periods.
    function automatic real expected_out(input real current);
        real lag;
        lag = (1.0 - pair.analog.model.LpfFraction) / pair.analog.model.LpfFraction;
        return pair.analog.model.VrefV
               + pair.analog.model.CdsGain * (pair.analog.model.PrechargeV - pair.analog.model.LpfLevelV
                                              + period_rise(current) * ((FramePeriods - 1) - 0.5 - lag));
    endfunction

    // Ramp stays inside the CTIA's swing at 0 and 20 nA
    function automatic bit inside_swing();
        real low, high;
        low  = pair.analog.model.PrechargeV + (FramePeriods - 1) * period_rise(0.0);
        high = pair.analog.model.PrechargeV + (FramePeriods - 1) * period_rise(4.0 * CurrentStepA);
        return low > pair.analog.model.SwingLowV && high < pair.analog.model.SwingHighV
               && pair.analog.model.PrechargeV > pair.analog.model.SwingLowV;
    endfunction

    // Integral nonlinearity of means in percent of the span
    function automatic real inl_percent();
        real mean_x, mean_y, spread, slope, worst, deviation;
        mean_x = 2.0;
        mean_y = 0.0;
        for (int k = 0; k < 5; k++) mean_y += means[k] / 5.0;
        spread = 0.0;
        slope = 0.0;
        for (int k = 0; k < 5; k++) begin
            spread += (k - mean_x) * (k - mean_x);
            slope  += (k - mean_x) * (means[k] - mean_y);
        end
        slope = slope / spread;
        worst = 0.0;
        for (int k = 0; k < 5; k++) begin
            deviation = means[k] - (mean_y + slope * (k - mean_x));
            if (deviation < 0.0) deviation = -deviation;
            if (deviation > worst) worst = deviation;
        end
        return 100.0 * worst / (means[4] - means[0]);
    endfunction

    // count strobes
    always @(posedge strobe) begin
        if (cal_done === 1'b1) late_strobes++;
        else strobes++;
    end

    // note cal_done
    always @(posedge cal_done) if (done_time < 0.0) done_time = $realtime;

    // check frame starts
    always @(posedge ctia_pre) begin
        if (last_reset_start < 0.0)
            check(same_time($realtime - done_time, Period / 2.0),
                  $sformatf("first frame reset at the rising edge after cal_done, found %0.3f us after it",
                            ($realtime - done_time) / 1000.0));
        else
            check(same_time($realtime - last_reset_start, FramePeriods * Period),
                  $sformatf("frame period %0.1f us, found %0.3f us", FramePeriods * Period / 1000.0,
                            ($realtime - last_reset_start) / 1000.0));
        last_reset_start = $realtime;
        reset_starts++;
    end

    // check out_valid rising
    always @(posedge out_valid) begin
        if (valid_rise >= 0.0)
            check(same_time($realtime - valid_rise, FramePeriods * Period),
                  $sformatf("out_valid every %0.1f us, found %0.3f us", FramePeriods * Period / 1000.0,
                            ($realtime - valid_rise) / 1000.0));
        valid_rise = $realtime;
        valid_count++;
        #1;
        check(same_time(valid_rise, last_reset_start) && ctia_rst === 1'b1 && ctia_pre === 1'b1,
              $sformatf("out_valid rising with the frame reset, found it at %0.3f us, reset at %0.3f us",
                        valid_rise / 1000.0, last_reset_start / 1000.0));
    end

    // check out_valid falling
    always @(negedge out_valid) if (valid_rise >= 0.0)
        check(same_time($realtime - valid_rise, Period / 2.0),
              $sformatf("out_valid high for %0.1f us, found %0.3f us", Period / 2000.0,
                        ($realtime - valid_rise) / 1000.0));

    // watch out in the hold
    always @(out) if (out_valid === 1'b1) begin
        unsteady++;
        if (first_move < 0.0) first_move = $realtime;
    end

    // Calibrate from rst_n and check the code
    task automatic calibrate();
        real   level;
        int    low, high;
        string text;
        wait (cal_done === 1'b1 || timeout === 1'b1);
        if (cal_done !== 1'b1) begin
            check(1'b0, "cal_done, found none within the horizon");
            return;
        end
        #1;
        level = decision_level();
        low  = pair.expected_code(level - TieLsb);
        high = pair.expected_code(level + TieLsb);
        loaded = trim;
        logic_bench.note_calibration(BufferOffsetV + pair.analog.model.TrimLsbV * (real'(trim) - 32.0)
                                     + ComparatorOffsetV / pair.sensitivity(Period), low > 0 && high < 63);
        check(strobes == 6, $sformatf("6 strobes, found %0d", strobes));
        check(same_time(done_time - step_one, CalDoneNs),
              $sformatf("cal_done %0.1f us after the synchroniser's edge, found %0.3f us",
                        CalDoneNs / 1000.0, (done_time - step_one) / 1000.0));
        check(done_time - release_time <= CalLimitNs + 0.001,
              $sformatf("cal_done at most %0.1f us after rst_n rises, found %0.3f us",
                        CalLimitNs / 1000.0, (done_time - release_time) / 1000.0));
        check(half === 1'b0 && cal === 1'b0,
              $sformatf("half 0 and cal 0 after cal_done, found half %b cal %b", half, cal));
        // Icarus passes a conditional of two strings on as an empty one.
        if (low == high) text = $sformatf("code %0d, found %0d", low, trim);
        else text = $sformatf("code %0d or %0d, found %0d", low, high, trim);
        check(trim === 6'(low) || trim === 6'(high), text);
    endtask

    // Load test_code and check it replaces the search
    task automatic load();
        realtime load_time;
        #((LoadEdge - 0.75) * Period);
        test_load = 1'b1;
        @(negedge clk);
        load_time = $realtime;
        #1;
        test_load = 1'b0;
        loaded = trim;
        check(same_time(load_time - step_one, (LoadEdge - 0.5) * Period),
              $sformatf("load at falling edge %0d, found it %0.3f us after step 1", LoadEdge,
                        (load_time - step_one) / 1000.0));
        check(trim === LoadCode, $sformatf("trim %b, found %b", LoadCode, trim));
        check(half === 1'b0 && cal === 1'b0 && cal_done === 1'b1,
              $sformatf("half 0, cal 0, cal_done 1, found %b %b %b", half, cal, cal_done));
        check(same_time(done_time, load_time),
              $sformatf("cal_done rising at the load, found it at %0.3f us", done_time / 1000.0));
        check(strobes == LoadEdge / 2, $sformatf("%0d strobes before the load, found %0d",
                                                 LoadEdge / 2, strobes));
        #(Period / 2.0);
        check(ctia_pre === 1'b1 && ctia_rst === 1'b1 && strobe === 1'b0,
              $sformatf("frame reset at the next rising edge, found ctia_pre %b ctia_rst %b strobe %b",
                        ctia_pre, ctia_rst, strobe));
    endtask

    // Run frames at the five currents and check out
    task automatic run_frames();
        real expected, worst, inl;
        bit  values;
        values = inside_swing();
        for (int frame = 0; frame <= (RunFrames ? Frames : 0); frame++) begin
            wait (reset_starts > frame || timeout === 1'b1);
            if (reset_starts <= frame) begin
                check(1'b0, $sformatf("frame reset %0d, found none within the horizon", frame));
                return;
            end
            #(last_reset_start + 1000.0 - $realtime);
            check(trim === loaded && half === 1'b0 && cal === 1'b0 && cal_done === 1'b1,
                  $sformatf("trim %b, half 0, cal 0, cal_done 1 in frames, found %b %b %b %b",
                            loaded, trim, half, cal, cal_done));
            check(out_valid === (frame > 0),
                  $sformatf("out_valid %b 1 us into frame reset %0d, found %b", frame > 0, frame,
                            out_valid));
            if (frame > 0) outputs[frame - 1] = out;
            if (frame < Frames) photocurrent = CurrentStepA * (frame / 2);
        end
        if (!RunFrames) return;
        check(valid_count == Frames, $sformatf("%0d out_valid pulses, found %0d", Frames, valid_count));
        if (!values) return;

        // compare with the model's equations
        worst = 0.0;
        for (int k = 0; k < Frames; k++) begin
            expected = expected_out(CurrentStepA * (k / 2));
            check(outputs[k] - expected <= OutToleranceV && expected - outputs[k] <= OutToleranceV,
                  $sformatf("out %0.6f V at %0.0f nA, found %0.6f V", expected,
                            CurrentStepA * (k / 2) * 1e9, outputs[k]));
            if (outputs[k] - expected > worst) worst = outputs[k] - expected;
            if (expected - outputs[k] > worst) worst = expected - outputs[k];
        end
        for (int k = 0; k < 5; k++) means[k] = (outputs[2 * k] + outputs[2 * k + 1]) / 2.0;
        for (int k = 1; k < 5; k++)
            check(means[k] > means[k - 1],
                  $sformatf("out rising from %0.0f to %0.0f nA, found %0.6f then %0.6f V",
                            CurrentStepA * (k - 1) * 1e9, CurrentStepA * k * 1e9,
                            means[k - 1], means[k]));
        inl = inl_percent();
        check(inl <= InlLimitPercent, $sformatf("INL at most %0.3f %%, found %0.6f %%",
                                                InlLimitPercent, inl));
        logic_bench.note_frames(worst, inl);
        $display("frames, %s, code %0d: out %0.4f %0.4f %0.4f %0.4f %0.4f V, INL %0.2g %%", name,
                 loaded, means[0], means[1], means[2], means[3], means[4], inl);
    endtask

    initial begin
        rst_n <= 1'b0;  // after time-0 processes start waiting
        name = $sformatf("offset %0.1f uV, comparator %0.2f mV", BufferOffsetV * 1e6,
                         ComparatorOffsetV * 1e3);
        if (LoadEdge > 0) name = $sformatf("load %b at falling edge %0d", LoadCode, LoadEdge);
        #(ReleaseNs);
        release_time = $realtime;
        rst_n = 1'b1;
        @(posedge clk);
        step_one = $realtime;
        if (LoadEdge > 0) load();
        else calibrate();
        if (cal_done === 1'b1) begin
            logic_bench.calibrated++;
            run_frames();
        end
        check(late_strobes == 0, $sformatf("no strobe after cal_done, found %0d", late_strobes));
        check(unsteady == 0, $sformatf("out steady while out_valid is high, found %0d moves from %0.3f us",
                                       unsteady, first_move / 1000.0));
        // stop the clock while low
        @(negedge clk);
        running = 1'b0;
        logic_bench.finish_lane(failures == 0);
    end
endmodule

// Bench: sweep, frame and load lanes, then the summary
module logic_bench;
    localparam real Period = 25000.0;          // ns, 40 kHz
    localparam real HorizonNs = 10.0e6;        // frame lanes end near 9.5 ms
    localparam int Offsets = 121;              // -900 to +900 uV
    localparam real FirstOffsetV = -900.0e-6;
    localparam real OffsetStepV = 15.0e-6;
    localparam int ComparatorOffsets = 3;      // -0.7, 0, +0.7 mV
    localparam real ComparatorStepV = 0.7e-3;
    localparam real ComparatorKickV = 1.0e-3;
    localparam int FrameOffsets = 5;           // -450 to +450 uV
    localparam real FrameOffsetStepV = 225.0e-6;
    localparam int Loads = 6;
    localparam int SweepLanes = Offsets * ComparatorOffsets;
    localparam int FrameLanes = FrameOffsets * ComparatorOffsets;
    localparam int Lanes = SweepLanes + FrameLanes + Loads;
    // Sweep lanes refresh the model's waveforms every 100 us in place of
    // every 1 us. The model integrates exactly between events, so only its
    // waveforms coarsen, and the frame lanes keep the default tick.
    localparam real SweepTickNs = 100000.0;
    // Codes and falling edges of the loads, the first in the lowest field
    localparam logic [6 * Loads - 1:0] LoadCodes = {6'b011111, 6'b100000, 6'b101010,
                                                    6'b010101, 6'b111111, 6'b000000};
    localparam logic [4 * Loads - 1:0] LoadEdges = {4'd12, 4'd11, 4'd8, 4'd5, 4'd2, 4'd1};

    logic clk = 1'b0;
    logic timeout = 1'b0;

    int  failures = 0;
    int  passed = 0;
    int  failed = 0;
    int  finished = 0;
    int  calibrated = 0;
    int  inside_range = 0;
    int  frame_lanes = 0;
    real worst_bias = 0.0;      // bias plus referred comparator offset, inside the range
    real worst_out = 0.0;
    real worst_inl = 0.0;

    // run 40 kHz clock
    always #(Period / 2.0) clk = ~clk;

    // end runaway lanes
    initial #(HorizonNs) timeout = 1'b1;

    // Record a calibrated lane
    task automatic note_calibration(input real residual, input bit in_range);
        if (!in_range) return;
        inside_range++;
        if (residual < 0.0) residual = -residual;
        if (residual > worst_bias) worst_bias = residual;
    endtask

    // Record a lane's frame figures
    task automatic note_frames(input real out_error, input real inl);
        frame_lanes++;
        if (out_error > worst_out) worst_out = out_error;
        if (inl > worst_inl) worst_inl = inl;
    endtask

    // Record a finished lane
    task automatic finish_lane(input bit clean);
        finished++;
        if (clean) passed++;
        else failed++;
    endtask

    // Sweep buffer and comparator offsets
    // rst_n rises at 50 phases of the period, off the clk edges.
    for (genvar c = 0; c < ComparatorOffsets; c++) begin : sweep
        for (genvar b = 0; b < Offsets; b++) begin : offset
            logic_bench_lane #(
                .BufferOffsetV(FirstOffsetV + OffsetStepV * b),
                .ComparatorOffsetV(ComparatorStepV * (c - 1)),
                .ComparatorKickV(ComparatorKickV),
                .ReleaseNs(10100.0 + 500.0 * ((b + 17 * c) % 50)),
                .RunFrames(1'b0),
                .TickNs(SweepTickNs)
            ) lane (.clk(clk), .timeout(timeout));
        end
    end

    // run frames after calibration
    for (genvar c = 0; c < ComparatorOffsets; c++) begin : frames
        for (genvar b = 0; b < FrameOffsets; b++) begin : offset
            logic_bench_lane #(
                .BufferOffsetV(FrameOffsetStepV * (b - 2)),
                .ComparatorOffsetV(ComparatorStepV * (c - 1)),
                .ComparatorKickV(ComparatorKickV),
                .ReleaseNs(10300.0 + 1700.0 * (b + FrameOffsets * c))
            ) lane (.clk(clk), .timeout(timeout));
        end
    end

    // load test codes
    for (genvar k = 0; k < Loads; k++) begin : load
        logic_bench_lane #(
            .ComparatorKickV(ComparatorKickV),
            .ReleaseNs(10200.0 + 4100.0 * k),
            .LoadEdge(LoadEdges[4 * k +: 4]),
            .LoadCode(LoadCodes[6 * k +: 6])
        ) lane (.clk(clk), .timeout(timeout));
    end

    // report progress
    initial begin
        $display("logic bench: %0d sweep lanes, %0d frame lanes, %0d load lanes", SweepLanes,
                 FrameLanes, Loads);
        while (finished < Lanes && !timeout) begin
            #(0.5e6);
            $display("at %4.1f ms: %0d of %0d lanes calibrated or loaded, %0d finished, %0d failures",
                     $realtime / 1e6, calibrated, Lanes, finished, failures);
        end
    end

    // summarise
    initial begin
        wait (finished == Lanes);
        $display("calibration: %0d lanes inside the trim range, worst bias %0.2f uV with the comparator offset referred",
                 inside_range, worst_bias * 1e6);
        $display("frames: %0d lanes with values, worst out error %0.3g uV, worst INL %0.3g %%",
                 frame_lanes, worst_out * 1e6, worst_inl);
        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule

// Calibration statistics: thousands of calibrations on the channel model
//
// Each lane is one channel_logic driving one channel_model with a buffer and
// a comparator offset drawn by the calibration draws program, which writes
// the lanes into calibration_draws.svh (compile with -I on its folder). Every
// lane calibrates once from rst_n with a 1 mV comparator kick. The bench
// records the bias across the detector after cal_done (the model's bias, half
// low), its mean, sigma, largest magnitude and histogram over the draws inside
// the trim range, and the draws beyond it. A lane misses when it takes other
// than six strobes, ends off the timing of the Operation section of the
// datasheet, or loads another code than the one that rounds its offset, with
// the comparator's offset referred to the bias, to the nearest LSB. It prints
// its figures and writes a summary to the file that +summary names.
`timescale 1ns / 1ps

// One calibration: the logic, the model and the lane's checks
module calibration_lane #(
    parameter int Draw = 0,
    parameter real BufferOffsetV = 0.0,
    parameter real ComparatorOffsetV = 0.0,
    parameter real ReleaseNs = 10100.0
) (
    input logic clk,
    input logic timeout
);
    localparam real Period = 25000.0;      // ns, 40 kHz
    localparam real ComparatorKickV = 1.0e-3;
    // The model integrates exactly between events, so a refresh every
    // 100 us in place of 1 us coarsens only its waveforms.
    localparam real TickNs = 100000.0;
    localparam real CalDoneNs = 11.5 * Period;
    // Either code may win where the offset sits on a decision level.
    localparam real TieLsb = 1.0e-6;

    logic       rst_n;
    logic       running = 1'b1;            // lane clock on
    logic       lane_clk;
    logic [5:0] trim;
    logic       half, cal, ctia_rst, ctia_pre;
    logic       strobe, cal_done, out_valid;
    real        out, bias;
    int         strobes = 0;
    realtime    step_one;
    realtime    done_time = -1.0;

    assign lane_clk = clk && running;

    // calibrate in the dark on the lane clock
    channel_pair #(.Override(1'b1), .BufferOffsetV(BufferOffsetV), .ComparatorOffsetV(ComparatorOffsetV),
                   .ComparatorKickV(ComparatorKickV), .TickNs(TickNs))
        pair (.clk(lane_clk), .test_load(1'b0), .test_code(6'd0), .photocurrent(0.0), .*);

    // count strobes
    always @(posedge strobe) strobes++;

    // note cal_done
    always @(posedge cal_done) if (done_time < 0.0) done_time = $realtime;

    initial begin
        real   level;
        int    low, high;
        string text;
        rst_n <= 1'b0;  // after time-0 processes start waiting
        #(ReleaseNs);
        rst_n = 1'b1;
        @(posedge clk);
        step_one = $realtime;
        wait (cal_done === 1'b1 || timeout === 1'b1);
        #1;
        // decision level of the search with the comparator's offset
        level = 32.0 + (pair.analog.model.HalfStepV - BufferOffsetV - ComparatorOffsetV / pair.sensitivity(Period))
                / pair.analog.model.TrimLsbV;
        low  = pair.expected_code(level - TieLsb);
        high = pair.expected_code(level + TieLsb);
        text = "";
        if (cal_done !== 1'b1)
            text = "cal_done, found none";
        else if (strobes != 6)
            text = $sformatf("6 strobes, found %0d", strobes);
        else if (done_time - step_one < CalDoneNs - 0.001 || done_time - step_one > CalDoneNs + 0.001)
            text = $sformatf("cal_done %0.1f us after the synchroniser's edge, found %0.3f us",
                             CalDoneNs / 1000.0, (done_time - step_one) / 1000.0);
        else if (half !== 1'b0 || cal !== 1'b0)
            text = $sformatf("half 0 and cal 0, found %b %b", half, cal);
        else if (trim !== 6'(low) && trim !== 6'(high))
            text = $sformatf("code %0d, found %0d", low, trim);
        calibration_statistics.record(Draw, BufferOffsetV, ComparatorOffsetV, bias,
                                      low > 0 && high < 63, text);
        // stop the clock while low
        @(negedge clk);
        running = 1'b0;
    end
endmodule

// Bench: the drawn lanes and the statistics
module calibration_statistics;
    localparam real Period = 25000.0;          // ns, 40 kHz
    localparam real HorizonNs = 1.0e6;         // lanes end near 0.35 ms
    localparam int Bins = 24;                  // histogram, 2 uV a bin
    localparam real BinV = 2.0e-6;

    logic clk = 1'b0;
    logic timeout = 1'b0;

    `include "calibration_draws.svh"

    int  finished = 0;
    int  inside_draws = 0;
    int  beyond_draws = 0;
    int  misses = 0;
    real sum = 0.0;
    real square_sum = 0.0;
    real largest = 0.0;          // largest bias magnitude inside the range
    int  largest_draw = -1;
    real largest_beyond = 0.0;   // largest bias magnitude beyond the range
    int  histogram[Bins + 2];    // below, bins, above

    // run 40 kHz clock
    always #(Period / 2.0) clk = ~clk;

    // end runaway lanes
    initial #(HorizonNs) timeout = 1'b1;

    // Record one lane's calibration
    task automatic record(input int draw, input real buffer_offset, input real comparator_offset,
                          input real bias, input bit in_range, input string miss);
        real magnitude;
        int  bin;
        finished++;
        if (miss != "") begin
            misses++;
            $display("miss: draw %0d, offset %0.2f uV, comparator %0.3f mV: %s", draw,
                     buffer_offset * 1e6, comparator_offset * 1e3, miss);
        end
        magnitude = bias < 0.0 ? -bias : bias;
        if (!in_range) begin
            beyond_draws++;
            if (magnitude > largest_beyond) largest_beyond = magnitude;
            return;
        end
        inside_draws++;
        sum += bias;
        square_sum += bias * bias;
        if (magnitude > largest) begin
            largest = magnitude;
            largest_draw = draw;
        end
        bin = int'($floor(bias / BinV)) + Bins / 2 + 1;
        if (bin < 0) bin = 0;
        if (bin > Bins + 1) bin = Bins + 1;
        histogram[bin]++;
    endtask

    // report progress
    initial begin
        $display("calibration statistics: %0d draws from seed %0d, buffer sigma %0.0f uV, comparator sigma %0.2f mV",
                 Draws, Seed, BufferSigmaV * 1e6, ComparatorSigmaV * 1e3);
        while (finished < Draws && !timeout) begin
            #(50.0e3);
            $display("at %5.0f us: %0d of %0d calibrated", $realtime / 1000.0, finished, Draws);
        end
    end

    // summarise
    initial begin
        real   mean, sigma, quantisation, referred, predicted;
        string path;
        int    file;
        wait (finished == Draws || timeout);
        if (finished < Draws) begin
            misses += Draws - finished;
            $display("miss: %0d lanes without cal_done by %0.1f ms", Draws - finished, HorizonNs / 1e6);
        end
        mean = sum / inside_draws;
        sigma = $sqrt(square_sum / inside_draws - mean * mean);
        // expected spread: the LSB's rounding and the referred comparator offset
        quantisation = lane_0.pair.analog.model.TrimLsbV / $sqrt(12.0);
        referred = ComparatorSigmaV / (lane_0.pair.analog.model.CdsGain * Period * 1e-9
                   / (lane_0.pair.analog.model.RcalOhm * lane_0.pair.analog.model.CintF)
                   * lane_0.pair.analog.model.OtaGain / (1.0 + lane_0.pair.analog.model.OtaGain));
        predicted = $sqrt(quantisation * quantisation + referred * referred);
        if (!$value$plusargs("summary=%s", path)) path = "build/model/calibration_statistics.txt";
        file = $fopen(path, "w");
        $fdisplay(file, "Calibration statistics on the channel model");
        $fdisplay(file, "");
        $fdisplay(file, "%0d calibrations from rst_n, offsets drawn by $dist_normal from seed %0d.", Draws, Seed);
        $fdisplay(file, "The buffer offset has a sigma of %0.0f uV and the comparator offset one of %0.2f mV,",
                  BufferSigmaV * 1e6, ComparatorSigmaV * 1e3);
        $fdisplay(file, "with a comparator kick of 1 mV. The bias is the model's bias across the detector after cal_done.");
        $fdisplay(file, "");
        $fdisplay(file, "draws inside the trim range     %0d", inside_draws);
        $fdisplay(file, "draws beyond the trim range     %0d, largest bias %0.1f uV", beyond_draws, largest_beyond * 1e6);
        $fdisplay(file, "bias mean inside the range      %0.2f uV", mean * 1e6);
        $fdisplay(file, "bias sigma inside the range     %0.2f uV, %0.2f uV from the LSB and the comparator",
                  sigma * 1e6, predicted * 1e6);
        $fdisplay(file, "largest bias inside the range   %0.2f uV (draw %0d)", largest * 1e6, largest_draw);
        $fdisplay(file, "misses                          %0d", misses);
        $fdisplay(file, "");
        $fdisplay(file, "bias (uV)        draws");
        $fdisplay(file, "below %6.1f   %6d", -Bins / 2 * BinV * 1e6, histogram[0]);
        for (int k = 1; k <= Bins; k++)
            $fdisplay(file, "%6.1f %6.1f   %6d", (k - 1 - Bins / 2) * BinV * 1e6, (k - Bins / 2) * BinV * 1e6,
                      histogram[k]);
        $fdisplay(file, "above %6.1f   %6d", Bins / 2 * BinV * 1e6, histogram[Bins + 1]);
        $fclose(file);
        $display("summary in %s", path);
        $display("draws = %0d", Draws);
        $display("inside_range = %0d", inside_draws);
        $display("beyond_range = %0d", beyond_draws);
        $display("bias_mean_uv = %0.2f", mean * 1e6);
        $display("bias_sigma_uv = %0.2f", sigma * 1e6);
        $display("bias_sigma_predicted_uv = %0.2f", predicted * 1e6);
        $display("bias_largest_uv = %0.2f", largest * 1e6);
        $display("misses = %0d", misses);
        $finish;
    end
endmodule

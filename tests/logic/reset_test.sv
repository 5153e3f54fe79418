// Reset test: rst_n released at every phase of the clock period
//
// Each run starts with the supply valid and rst_n low, releases rst_n at
// 10 us and runs 1.3 ms. Runs move the clock's phase in 50 steps of 0.5 us,
// so the release falls at every phase of a period (10 us + 0..25 us to the
// first rising edge). Every 50 ns, offset 1 ns from the clock edges, it
// checks: no X or Z on any output after reset is asserted (also at every
// output change); reset values until step 1; every output against the
// timing reference; cal_done at most 322.5 us after the supply is valid
// (design review R1, R9). cmp is held at 0 or 1 in alternate runs.
`timescale 1ns / 1ps

module reset_test;
    localparam realtime Period = 25000.0;    // ns, 40 kHz
    localparam realtime Release = 10000.0;   // ns after supply valid
    localparam realtime Horizon = 1300000.0; // ns per run
    localparam realtime CalLimit = 322500.0; // ns after supply valid
    localparam int Runs = 50;
    localparam logic [14:0] ResetValue = 15'b100000_1_1_1_0_1_1_0_0_0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic       test_load = 1'b0;
    logic [5:0] test_code = 6'd0;
    logic [5:0] trim;
    logic       half, cal, ctia_rst, ctia_pre, cds_track, cds_clamp;
    logic       strobe, cal_done, out_valid;

    channel_logic dut (.*);

    wire [14:0] outputs = {trim, half, cal, ctia_rst, ctia_pre, cds_track,
                           cds_clamp, strobe, cal_done, out_valid};

    int unknowns = 0;         // X or Z seen on an output
    int reset_errors = 0;     // wrong value before step 1
    int timing_errors = 0;    // output differs from the reference
    int late = 0;             // cal_done after 322.5 us
    int failed_runs = 0;
    bit checking = 1'b0;      // reset asserted in this run
    bit released = 1'b0;      // rst_n released in this run
    realtime start;           // supply valid
    realtime release_time;
    realtime edge_after;      // first rising edge at or after release
    realtime edge_next;       // the one after
    realtime step_one = -1.0; // step 1 release seen (first ctia_rst fall)
    realtime done_time = -1.0;
    realtime worst_cal_done = 0.0;

    // model output timing
    function automatic logic [14:0] reference(real u, logic c);
        logic [5:0] code;
        logic       done, rst, pre, track, clamp, strb, valid;
        real        m, q;
        int         decisions;
        if (u < 0.0) return ResetValue;
        m = u - 2.0 * $floor(u / 2.0);           // position in a 2-period step
        q = (u >= 12.0) ? (u - 12.0) - 33.0 * $floor((u - 12.0) / 33.0) : -1.0;
        decisions = (u < 1.5) ? 0 : ((u >= 11.5) ? 6 : int'($floor((u - 1.5) / 2.0)) + 1);
        if (c) code = (decisions == 6) ? 6'b111111 : ~(6'b011111 >> decisions);
        else   code = (decisions == 6) ? 6'b000000 : (6'b100000 >> decisions);
        done  = u >= 11.5;
        rst   = (u < 11.5) ? m >= 1.5 : (u < 12.0 || q < 1.0);
        clamp = (u < 11.5) ? m >= 1.5 : (u < 12.0 || (q >= 0.5 && q < 1.0));
        track = !(u >= 12.0 && q < 0.5);
        pre   = u >= 12.0 && q < 1.0;
        strb  = u < 11.5 && m >= 1.0 && m < 1.5;
        valid = u >= 45.0 && q < 0.5;
        return {code, !done, !done, rst, pre, track, clamp, strb, done, valid};
    endfunction

    // sample every 50 ns
    always #50 if (checking) begin
        if ($isunknown(outputs)) begin
            unknowns++;
            if (unknowns <= 5) $display("unknown output %b at %0t", outputs, $realtime);
        end else if (!released || step_one < 0.0) begin
            if (outputs !== ResetValue) begin
                reset_errors++;
                if (reset_errors <= 5) $display("reset value %b at %0t", outputs, $realtime);
            end
        end else if (outputs !== reference(($realtime - step_one) / Period, cmp)) begin
            timing_errors++;
            if (timing_errors <= 10)
                $display("timing: %b, wanted %b at %0.3f periods after step 1", outputs,
                         reference(($realtime - step_one) / Period, cmp),
                         ($realtime - step_one) / Period);
        end
    end

    // catch unknown changes
    always @(outputs) if (checking && $isunknown(outputs)) begin
        unknowns++;
        if (unknowns <= 5) $display("unknown output %b at %0t", outputs, $realtime);
    end

    // find step 1 edges
    always @(posedge clk) if (released) begin
        if (edge_after < 0.0) edge_after = $realtime;
        else if (edge_next < 0.0) edge_next = $realtime;
    end
    always @(negedge ctia_rst) if (released && step_one < 0.0) step_one = $realtime;
    always @(posedge cal_done) if (released && done_time < 0.0) done_time = $realtime;

    initial begin
        realtime phase;
        int errors_before;
        rst_n <= 1'b0;  // after time-0 processes start waiting
        #1;
        for (int run = 0; run < Runs; run++) begin
            start = $realtime;
            errors_before = unknowns + reset_errors + timing_errors + late;
            phase = run * Period / Runs;
            cmp = run[0];
            rst_n = 1'b0;
            released = 1'b0;
            checking = 1'b1;
            edge_after = -1.0;
            edge_next = -1.0;
            step_one = -1.0;
            done_time = -1.0;
            // run clock from phase
            fork
                begin
                    clk = 1'b0;
                    #(phase);
                    forever begin
                        clk = 1'b1;
                        #(Period / 2);
                        clk = 1'b0;
                        #(Period / 2);
                    end
                end
            join_none
            #(Release);
            release_time = $realtime;
            if (clk === 1'b1 && phase == Release) edge_after = release_time;  // edge at release
            rst_n = 1'b1;
            released = 1'b1;
            #(start + Horizon - $realtime);
            checking = 1'b0;
            disable fork;

            // check step 1 edge
            if (step_one < 0.0 || !(step_one == edge_after
                    || (edge_after == release_time && step_one == edge_next))) begin
                timing_errors++;
                $display("run %0d: step 1 at %0t, not the first rising edge after %0t",
                         run, step_one, release_time);
            end
            if (done_time < 0.0 || done_time - start > CalLimit) begin
                late++;
                $display("run %0d: cal_done late or missing", run);
            end else if (done_time - start > worst_cal_done) begin
                worst_cal_done = done_time - start;
            end
            if (unknowns + reset_errors + timing_errors + late > errors_before) failed_runs++;
            $display("run %2d: clock phase %4.1f us, step 1 at %5.1f us, cal_done at %5.1f us, trim %b",
                     run, phase / 1000.0, (step_one - start) / 1000.0,
                     (done_time - start) / 1000.0, trim);
        end
        $display("reset_errors = %0d", reset_errors);
        $display("timing_errors = %0d", timing_errors);
        $display("late_cal_done = %0d", late);
        $display("cal_done_worst_us = %0.1f", worst_cal_done / 1000.0);
        $display("reset_unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", Runs - failed_runs, failed_runs);
        $finish;
    end
endmodule

// SAR test: behavioural channel, offsets swept over the trim range
//
// bias(code, half) = offset + (code - 32 - 0.5*half) * LSB, LSB = 90 uV.
// A behavioural comparator latches cmp = (bias < 0) when strobe rises and
// holds it, as the StrongARM and its SR latch do. After cal_done the residual
// at the loaded code (half low) must be within 1/2 LSB. Every offset that
// misses is counted and listed. Four test_load checks follow: the code is
// loaded at a falling edge and the first frame starts at the next rising edge.
`timescale 1ns / 1ps

module sar_test;
    localparam real Lsb = 90e-6;
    localparam real Period = 25000.0;   // ns, 40 kHz
    localparam int Steps = 501;         // -2.5 to +2.5 mV in 10 uV

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic       test_load = 1'b0;
    logic [5:0] test_code = 6'd0;
    logic [5:0] trim;
    logic       half, cal, ctia_rst, ctia_pre, cds_track, cds_clamp;
    logic       strobe, cal_done, out_valid;

    channel_logic dut (.*);

    real offset;
    real residual;
    int  passed = 0;
    int  failed = 0;
    int  strobes;
    string misses = "";
    int  load_passed = 0;
    int  load_failed = 0;
    logic [5:0] LoadCodes[4] = '{6'b000000, 6'b111111, 6'b010101, 6'b101010};

    // run 40 kHz clock
    always #(Period / 2) clk = ~clk;

    // compare at strobe
    always @(posedge strobe) begin
        cmp <= (offset + (real'(trim) - 32.0 - 0.5 * real'(half)) * Lsb) < 0.0;
        strobes = strobes + 1;
    end

    initial begin
        rst_n <= 1'b0;
        for (int step = 0; step < Steps; step++) begin
            offset = (-2500.0 + 10.0 * step) * 1e-6;
            strobes = 0;
            rst_n = 1'b0;
            #(3 * Period);
            rst_n = 1'b1;
            wait (cal_done === 1'b1);
            #1;
            residual = offset + (real'(trim) - 32.0) * Lsb;
            if (half === 1'b0 && cal === 1'b0 && strobes == 6
                    && residual <= 0.5 * Lsb + 1e-12 && residual >= -0.5 * Lsb - 1e-12) begin
                passed++;
            end else begin
                failed++;
                misses = {misses, $sformatf(" %0.0f", offset * 1e6)};
                $display("miss: offset %0.0f uV code %0d half %b strobes %0d residual %0.1f uV",
                         offset * 1e6, trim, half, strobes, residual * 1e6);
            end
            if (step % 50 == 0)
                $display("offset %7.0f uV: code %2d, residual %6.1f uV (%0d done)",
                         offset * 1e6, trim, residual * 1e6, step + 1);
            @(negedge clk);
        end
        // load test codes
        foreach (LoadCodes[k]) begin
            rst_n = 1'b0;
            #(3 * Period);
            rst_n = 1'b1;
            #(2 * Period + 1000.0);
            test_code = LoadCodes[k];
            test_load = 1'b1;
            @(negedge clk);
            #1;
            test_load = 1'b0;
            @(posedge clk);
            #1;
            if (trim === LoadCodes[k] && half === 1'b0 && cal === 1'b0 && cal_done === 1'b1
                    && ctia_pre === 1'b1 && strobe === 1'b0) begin
                load_passed++;
            end else begin
                load_failed++;
                $display("load miss: code %b gave trim %b half %b cal %b cal_done %b ctia_pre %b",
                         LoadCodes[k], trim, half, cal, cal_done, ctia_pre);
            end
        end
        $display("load checks: %0d passed, %0d failed", load_passed, load_failed);
        passed += load_passed;
        failed += load_failed;
        $display("misses = %0d", failed - load_failed);
        if (failed == 0) misses = " none";
        $display("missed offsets (uV):%s", misses);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule

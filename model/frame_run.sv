// Model frame at one photocurrent
//
// The transistor frame of the model bench in the model's terms: the controls
// as the bench drives them (reset, precharge and clamp released at the rising
// clk edge E1 = 37.5 us, code 100000 with half low), a constant photocurrent
// from +photocurrent, and the ramp of the integrator between the averages
// over 38.5 to 43.5 us and 813.5 to 818.5 us, 31 periods apart.
`timescale 1ns / 1ps

module frame_run;
    localparam real ReleaseNs = 37500.0;
    localparam real SampleNs = 100.0;

    logic       clk = 1'b0;
    logic [5:0] trim = 6'b100000;
    logic       half = 1'b0;
    logic       cal = 1'b0;
    logic       ctia_rst = 1'b1;
    logic       ctia_pre = 1'b1;
    logic       cds_track = 1'b1;
    logic       cds_clamp = 1'b1;
    logic       strobe = 1'b0;
    real        photocurrent = 0.0;
    logic       cmp;
    real        integrator, lpf_out, out, bias;

    channel_model #(.TickNs(SampleNs)) model (.*);

    // Average the integrator over a window
    // The model refreshes every SampleNs, so samples 1 ps later read it fresh.
    task automatic window_average(input real from_ns, input real to_ns, output real average);
        real total;
        int count;
        total = 0.0;
        count = 0;
        #(from_ns - $realtime + 0.001);
        while ($realtime <= to_ns) begin
            total = total + integrator;
            count++;
            #(SampleNs);
        end
        average = total / count;
    endtask

    // run the 40 kHz clock, rising at 12.5 us
    initial begin
        #12500.0;
        forever begin
            clk = 1'b1;
            #12500.0;
            clk = 1'b0;
            #12500.0;
        end
    end

    initial begin
        real start_level;
        real end_level;
        if (!$value$plusargs("photocurrent=%f", photocurrent)) begin
            $display("frame_run: no +photocurrent given");
            $fatal(1);
        end
        $display("frame_run: %.3g A", photocurrent);

        // release at E1
        #(ReleaseNs);
        ctia_rst  = 1'b0;
        ctia_pre  = 1'b0;
        cds_clamp = 1'b0;

        // take the ramp
        window_average(38500.0, 43500.0, start_level);
        window_average(813500.0, 818500.0, end_level);
        $display("model_ramp = %.9e", end_level - start_level);
        $finish;
    end
endmodule

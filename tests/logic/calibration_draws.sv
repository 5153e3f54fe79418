// Calibration draws: the offsets of the calibration statistics
//
// The model takes its offsets as parameters, so each draw must be a lane of
// its own, fixed when the statistics bench is compiled. This program draws
// the buffer and comparator offsets with $dist_normal from one fixed seed and
// writes one lane instance a line into the file that +out names, for the
// statistics bench to include. $dist_normal returns integers, so the draws
// are in units of 10 nV.
`timescale 1ns / 1ps

module calibration_draws;
    localparam int Draws = 4000;
    localparam int Seed = 20240611;
    // The buffer's first-stage offset budget, above the 188 uV of the
    // mismatch seeds, so some draws fall beyond the trim range.
    localparam int BufferSigma = 30000;      // 300 uV
    // The comparator decides +-1 mV in its bench, about three sigma here.
    localparam int ComparatorSigma = 35000;  // 0.35 mV
    localparam real Unit = 10.0e-9;          // V per count
    localparam real Period = 25000.0;        // ns, 40 kHz

    int    seed = Seed;
    int    file;
    string path;
    real   buffer_offset;
    real   comparator_offset;

    initial begin
        if (!$value$plusargs("out=%s", path)) path = "build/model/calibration_draws.svh";
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("calibration draws: cannot write %s", path);
            $fatal(1);
        end
        $fdisplay(file, "// Calibration draws: seed %0d, buffer sigma %0.0f uV, comparator sigma %0.2f mV",
                  Seed, BufferSigma * Unit * 1e6, ComparatorSigma * Unit * 1e3);
        $fdisplay(file, "localparam int Draws = %0d;", Draws);
        $fdisplay(file, "localparam real BufferSigmaV = %0.3e;", BufferSigma * Unit);
        $fdisplay(file, "localparam real ComparatorSigmaV = %0.3e;", ComparatorSigma * Unit);
        $fdisplay(file, "localparam int Seed = %0d;", Seed);
        for (int draw = 0; draw < Draws; draw++) begin
            // draw both offsets
            buffer_offset = $dist_normal(seed, 0, BufferSigma) * Unit;
            comparator_offset = $dist_normal(seed, 0, ComparatorSigma) * Unit;
            // Release rst_n at 50 phases of the period, off the clk edges.
            $fdisplay(file, {"calibration_lane #(.Draw(%0d), .BufferOffsetV(%0.10e), .ComparatorOffsetV(%0.10e), ",
                             ".ReleaseNs(%0.1f)) lane_%0d (.clk(clk), .timeout(timeout));"},
                      draw, buffer_offset, comparator_offset, 10100.0 + 500.0 * ((7 * draw) % 50), draw);
        end
        $fclose(file);
        $display("calibration draws: %0d lanes from seed %0d in %s", Draws, Seed, path);
        $finish;
    end
endmodule

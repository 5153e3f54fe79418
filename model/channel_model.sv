// Channel model in real numbers
//
// The analog channel by its equations, driven by the logic's outputs. Currents
// that leave det (photocurrent, dark current) ramp the integrator up. The
// buffer's residual offset plus the trim shift is the bias across the detector
// (V(det_far) - V(det) in frames, V(force) - V(det) across R_cal in
// calibration), and a positive bias drives current into det. Integration is
// exact between events: the integrator is a straight line while its inputs
// hold, so the refresh tick only keeps the waveforms current.
`timescale 1ns / 1ps

// The defaults are the model bench's fit at typical on the extracted CTIA core.
module channel_model #(
    // CTIA
    parameter real CintF = 14.05e-12,
    parameter real OtaGain = 1.61e4,
    parameter real CtiaOffsetV = 88.5e-6,
    parameter real SwingLowV = 0.315,
    parameter real SwingHighV = 2.968,
    parameter real PrechargeV = 0.80,
    // buffer and trim DAC
    parameter real BufferOffsetV = -30.3e-6,
    parameter real TrimLsbV = 20.56e-6,
    parameter real HalfStepV = 10.35e-6,
    parameter real RcalOhm = 16.7e3,
    // low-pass and CDS
    parameter real LpfFraction = 0.756,
    parameter real LpfLevelV = 0.821,
    parameter real CdsGain = 0.834,
    // comparator
    parameter real ComparatorOffsetV = 0.70e-3,
    parameter real ComparatorKickV = 0.35e-3,
    // detector
    parameter real DetectorOhm = 16.7e3,
    parameter real DetectorF = 6.1e-12,
    parameter real DarkA = 0.76e-9,
    // reference and refresh
    parameter real VrefV = 1.1,
    parameter real TickNs = 1000.0
) (
    input  logic       clk,
    input  logic [5:0] trim,
    input  logic       half,
    input  logic       cal,
    input  logic       ctia_rst,
    input  logic       ctia_pre,
    input  logic       cds_track,
    input  logic       cds_clamp,
    input  logic       strobe,
    input  real        photocurrent,
    output logic       cmp,
    output real        integrator,
    output real        lpf_out,
    output real        out,
    output real        bias
);
    real last_ns;        // time of the last update
    real sample;         // low-pass sampling capacitor
    real cds_reference;  // low-pass output when the clamp opened
    real kick;           // comparator kick held on out
    real held_current;   // input current over the last interval
    logic held_reset;    // integrator in reset over the last interval

    // Integrate with finite gain: dV = Q / Cint * A / (1 + A)
    function automatic real ramp(input real charge);
        return charge / CintF * OtaGain / (1.0 + OtaGain);
    endfunction

    // Bias across the detector: residual offset plus trim shift
    function automatic real trimmed_bias(input logic [5:0] code, input logic half_on);
        return BufferOffsetV + TrimLsbV * (real'(code) - 32.0) - HalfStepV * (half_on ? 1.0 : 0.0);
    endfunction

    // Current leaving det into the integrator
    function automatic real input_current();
        if (cal)
            return -bias / RcalOhm;
        return photocurrent + DarkA - bias / DetectorOhm;
    endfunction

    function automatic real clip(input real level);
        if (level < SwingLowV)
            return SwingLowV;
        if (level > SwingHighV)
            return SwingHighV;
        return level;
    endfunction

    // Advance every state to now
    // The interval since the last update ran with the inputs held then, so it
    // is integrated before the new inputs apply.
    task automatic update();
        real seconds;
        real previous_bias;
        seconds = ($realtime - last_ns) * 1e-9;
        last_ns = $realtime;
        previous_bias = bias;
        bias = trimmed_bias(trim, half);

        // integrate the last interval
        if (!held_reset)
            integrator = clip(integrator + ramp(held_current * seconds));

        // reset, or charge the detector's capacitance on a bias step in frames
        if (ctia_rst)
            integrator = ctia_pre ? PrechargeV : VrefV + CtiaOffsetV;
        else if (!cal && !held_reset)
            integrator = clip(integrator - ramp(DetectorF * (bias - previous_bias)));
        held_reset   = ctia_rst;
        held_current = input_current();

        // bypass or hold the low-pass
        if (cal)
            lpf_out = integrator;
        else if (ctia_pre) begin
            lpf_out = LpfLevelV;
            sample  = LpfLevelV;
        end

        // clamp, track or hold the CDS
        if (cds_clamp) begin
            out = VrefV;
            kick = 0.0;
            cds_reference = lpf_out;
        end else if (cds_track)
            out = VrefV + CdsGain * (lpf_out - cds_reference) + kick;
    endtask

    initial begin
        last_ns       = 0.0;
        integrator    = VrefV + CtiaOffsetV;
        lpf_out       = LpfLevelV;
        sample        = LpfLevelV;
        cds_reference = LpfLevelV;
        out           = VrefV;
        kick          = 0.0;
        bias          = trimmed_bias(6'b100000, 1'b1);
        held_current  = 0.0;
        held_reset    = 1'b1;
        cmp           = 1'b0;
    end

    // refresh the waveforms
    always #(TickNs) update();

    // Update on every input event
    // The wait of #0 lets lines that the logic moves on one edge settle
    // together, so rst and pre released at once keep the precharge.
    always @(trim, half, cal, ctia_rst, ctia_pre, cds_track, cds_clamp, photocurrent) begin
        #0 update();
    end

    // Sample the CTIA at the end of ph1 and share at the end of ph2
    // The phases flip 0.3 us after the clk edges; the model takes the edges.
    always @(negedge clk) begin
        update();
        if (!cal && !ctia_pre)
            sample = integrator;
    end

    always @(posedge clk) begin
        update();
        if (!cal && !ctia_pre) begin
            lpf_out = lpf_out + LpfFraction * (sample - lpf_out);
            update();
        end
    end

    // Decide at the strobe, then kick the CDS output
    always @(posedge strobe) begin
        update();
        cmp = (out - VrefV) > ComparatorOffsetV;
        if (cal) begin
            kick = kick + ComparatorKickV;
            out  = out + ComparatorKickV;
        end
    end
endmodule

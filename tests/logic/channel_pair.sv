// Channel logic and model, wired as in the channel
//
// channel_logic drives channel_model, and the model's comparator decision goes
// back to the logic. With Override low the model keeps its own defaults, the
// only place they are set; with Override high the four parameters below
// replace the model's, all four at once. Both branches name their block
// analog, so a bench reads the model's parameters as pair.analog.model.
`timescale 1ns / 1ps

module channel_pair #(
    parameter bit Override = 1'b0,         // set the four below in the model
    parameter real BufferOffsetV = 0.0,
    parameter real ComparatorOffsetV = 0.0,
    parameter real ComparatorKickV = 0.0,
    parameter real TickNs = 0.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_load,
    input  logic [5:0] test_code,
    input  real        photocurrent,
    output logic [5:0] trim,
    output logic       half,
    output logic       cal,
    output logic       ctia_rst,
    output logic       ctia_pre,
    output logic       strobe,
    output logic       cal_done,
    output logic       out_valid,
    output real        out,
    output real        bias
);
    logic cmp, cds_track, cds_clamp;
    real  integrator, lpf_out;

    // Refuse values the model would ignore
    if (!Override && (BufferOffsetV != 0.0 || ComparatorOffsetV != 0.0 || ComparatorKickV != 0.0
                      || TickNs != 0.0))
        $error("channel_pair: offsets, kick or tick set without Override");

    // Connect the ports by name
    // The pair's signals carry the port names of both blocks.
    channel_logic control (.*);

    // set or keep the model's parameters
    if (Override) begin : analog
        channel_model #(
            .BufferOffsetV(BufferOffsetV),
            .ComparatorOffsetV(ComparatorOffsetV),
            .ComparatorKickV(ComparatorKickV),
            .TickNs(TickNs)
        ) model (.*);
    end else begin : analog
        channel_model model (.*);
    end

    // Change of comparator decision per volt of bias: one step integrates
    // -bias / R_cal for one clk period onto Cint, and the CDS passes the ramp.
    function automatic real sensitivity(input real period_ns);
        return analog.model.CdsGain * period_ns * 1e-9 / (analog.model.RcalOhm * analog.model.CintF)
               * analog.model.OtaGain / (1.0 + analog.model.OtaGain);
    endfunction

    // Code that rounds a decision level to the nearest LSB, held to the range
    function automatic int expected_code(input real level);
        int code;
        code = int'($ceil(level)) - 1;
        if (code < 0) code = 0;
        if (code > 63) code = 63;
        return code;
    endfunction
endmodule

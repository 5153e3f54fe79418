// Cosimulation wrapper: one input vector, one output vector for d_cosim
//
// vlnggen reorders separate ports, so all inputs share one vector and all
// outputs another. d_cosim maps the first node of each list to the vector's
// most significant bit.
//   inputs  [9:0]  = {clk, rst_n, cmp, test_load, test_code[5:0]}
//   outputs [14:0] = {trim[5:0], half, cal, ctia_rst, ctia_pre, cds_track,
//                     cds_clamp, strobe, cal_done, out_valid}
`timescale 1ns / 1ps

module channel_cosim (
    input  logic [9:0]  inputs,
    output logic [14:0] outputs
);
    // wrap channel logic
    channel_logic logic_core (
        .clk(inputs[9]), .rst_n(inputs[8]), .cmp(inputs[7]),
        .test_load(inputs[6]), .test_code(inputs[5:0]),
        .trim(outputs[14:9]), .half(outputs[8]), .cal(outputs[7]),
        .ctia_rst(outputs[6]), .ctia_pre(outputs[5]), .cds_track(outputs[4]),
        .cds_clamp(outputs[3]), .strobe(outputs[2]), .cal_done(outputs[1]),
        .out_valid(outputs[0]));
endmodule

// Dual edge register: a glitch-free output that changes on either clock edge
//
// The output is the exclusive-or of a rising-edge flop and a falling-edge flop.
// Each edge changes only one of the two, so the output switches once and never
// glitches. rise_value is the wanted output for the half period after a rising
// edge, fall_value the one after a falling edge. Both flops clear while run is
// low, so the output is 0 in reset and just after the release edge.
`timescale 1ns / 1ps

module dual_edge_register (
    input  logic clk,
    input  logic run,
    input  logic rise_value,
    input  logic fall_value,
    output logic value
);
    logic rise_part;
    logic fall_part;

    // update on rising edge
    always_ff @(posedge clk or negedge run) begin
        if (!run) rise_part <= 1'b0;
        else      rise_part <= rise_value ^ fall_part;
    end

    // update on falling edge
    always_ff @(negedge clk or negedge run) begin
        if (!run) fall_part <= 1'b0;
        else      fall_part <= fall_value ^ rise_part;
    end

    assign value = rise_part ^ fall_part;
endmodule

// SAR: six-step trim search with a half-unit rounding cell
//
// Registers on the falling clock edge: the decision edge of each calibration
// step is the falling edge after the strobe. cmp = 1 means the
// trial code was too low, so the bit is kept; cmp = 0 clears it. half stays
// high through the trials and drops with the loaded code, so the search rounds
// to +-1/2 LSB. test_load loads test_code instead, at a falling edge.
`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       run,
    input  logic       decide,
    input  logic       cmp,
    input  logic       test_load,
    input  logic [5:0] test_code,
    output logic [5:0] code,
    output logic       half,
    output logic       done
);
    logic [5:0] trial;  // one-hot bit under trial

    // decide on falling edge
    always_ff @(negedge clk or negedge run) begin
        if (!run) begin
            code  <= 6'b100000;
            trial <= 6'b100000;
            half  <= 1'b1;
            done  <= 1'b0;
        end else if (test_load) begin
            code  <= test_code;
            trial <= 6'b000000;
            half  <= 1'b0;
            done  <= 1'b1;
        end else if (decide) begin
            code  <= (cmp ? code : (code & ~trial)) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
                half <= 1'b0;
                done <= 1'b1;
            end
        end
    end
endmodule

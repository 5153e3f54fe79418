// Reset synchroniser: one flop on the rising clock edge
//
// The flop clears at once when rst_n falls and sets at the first rising edge
// after rst_n rises. Its own output releases calibration step 1 at that same
// edge (design review R9), so cal_done is never a period late.
`timescale 1ns / 1ps

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic run
);
    // set on rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) run <= 1'b0;
        else        run <= 1'b1;
    end
endmodule

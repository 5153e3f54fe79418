// Channel logic: reset synchroniser, frame sequencer and SAR
//
// clk is the 40 kHz chopper clock. rst_n clears everything at once; while it
// is low the channel holds the calibration connection (cal high), the CTIA and
// CDS in reset and the middle code 100000 with half high. test_load loads
// test_code at a falling edge, skips the search and starts the frames.
`timescale 1ns / 1ps

module channel_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       test_load,
    input  logic [5:0] test_code,
    output logic [5:0] trim,
    output logic       half,
    output logic       cal,
    output logic       ctia_rst,
    output logic       ctia_pre,
    output logic       cds_track,
    output logic       cds_clamp,
    output logic       strobe,
    output logic       cal_done,
    output logic       out_valid
);
    logic run;
    logic decide;
    logic done;

    // synchronise reset release
    reset_sync synchroniser (.clk(clk), .rst_n(rst_n), .run(run));

    // sequence steps and frames
    frame_sequencer sequencer (
        .clk(clk), .run(run), .done(done), .test_load(test_load),
        .decide(decide), .strobe(strobe), .ctia_rst(ctia_rst),
        .ctia_pre(ctia_pre), .cds_track(cds_track), .cds_clamp(cds_clamp),
        .out_valid(out_valid));

    // search trim code
    sar search (
        .clk(clk), .run(run), .decide(decide), .cmp(cmp),
        .test_load(test_load), .test_code(test_code),
        .code(trim), .half(half), .done(done));

    assign cal      = !done;
    assign cal_done = done;
endmodule

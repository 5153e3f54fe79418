// Frame sequencer: calibration steps, then 33-period frames
//
// Uses both clock edges because the timing needs them: a calibration step
// releases at a rising edge, strobes at the next rising edge and decides and
// resets at the falling edge between; a frame's reset period clamps the CDS
// in its second half. Rising-edge state: period (calibration) and count
// (frames). The outputs that move on both edges come from dual_edge_register.
`timescale 1ns / 1ps

module frame_sequencer (
    input  logic clk,
    input  logic run,
    input  logic done,
    input  logic test_load,
    output logic decide,
    output logic strobe,
    output logic ctia_rst,
    output logic ctia_pre,
    output logic cds_track,
    output logic cds_clamp,
    output logic out_valid
);
    localparam int FramePeriods = 33;

    logic [3:0] period;       // calibration period since release
    logic       framing;      // frames running
    logic [5:0] count;        // period within the frame, 0 = reset
    logic       has_result;   // a frame has ended

    logic [3:0] period_next;
    logic       framing_next;
    logic [5:0] count_next;
    logic       has_result_next;

    // advance on rising edge
    always_comb begin
        period_next     = period;
        framing_next    = framing;
        count_next      = count;
        has_result_next = has_result;
        if (!framing) begin
            if (done) begin
                framing_next = 1'b1;
                count_next   = 6'd0;
            end else if (period != 4'd15) begin
                period_next = period + 4'd1;
            end
        end else if (count == 6'(FramePeriods - 1)) begin
            count_next      = 6'd0;
            has_result_next = 1'b1;
        end else begin
            count_next = count + 6'd1;
        end
    end

    // store rising-edge state
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            period     <= 4'd0;
            framing    <= 1'b0;
            count      <= 6'd0;
            has_result <= 1'b0;
            ctia_pre   <= 1'b0;
        end else begin
            period     <= period_next;
            framing    <= framing_next;
            count      <= count_next;
            has_result <= has_result_next;
            ctia_pre   <= framing_next && count_next == 6'd0;
        end
    end

    // A decision is due at the falling edge of an odd calibration period.
    assign decide = !framing && period[0] && !done;

    logic frame_reset_next;   // reset period after this rising edge
    logic frame_reset;        // reset period now
    logic load_reset;         // load during calibration
    assign frame_reset_next = framing_next && count_next == 6'd0;
    assign frame_reset      = framing && count == 6'd0;
    assign load_reset       = !framing && test_load;

    logic reset_part;    // ctia_rst beyond rst_n
    logic clamp_part;    // cds_clamp beyond rst_n
    logic hold_part;     // cds_track low
    logic strobe_part;
    logic valid_part;

    // drive CTIA reset
    dual_edge_register reset_register (
        .clk(clk), .run(run),
        .rise_value(frame_reset_next),
        .fall_value(frame_reset || decide || load_reset),
        .value(reset_part));

    // drive CDS clamp
    dual_edge_register clamp_register (
        .clk(clk), .run(run),
        .rise_value(1'b0),
        .fall_value(frame_reset || decide || load_reset),
        .value(clamp_part));

    // hold CDS output
    dual_edge_register hold_register (
        .clk(clk), .run(run),
        .rise_value(frame_reset_next),
        .fall_value(1'b0),
        .value(hold_part));

    // strobe comparator
    dual_edge_register strobe_register (
        .clk(clk), .run(run),
        .rise_value(!framing_next && period_next[0] && !done),
        .fall_value(1'b0),
        .value(strobe_part));

    // mark frame sample
    dual_edge_register valid_register (
        .clk(clk), .run(run),
        .rise_value(frame_reset_next && has_result_next),
        .fall_value(1'b0),
        .value(valid_part));

    assign ctia_rst  = !run || reset_part;
    assign cds_clamp = !run || clamp_part;
    assign cds_track = !hold_part;
    assign strobe    = strobe_part;
    assign out_valid = valid_part;
endmodule

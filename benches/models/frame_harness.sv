// ----------------------------------------------------------------------------
// frame_harness.sv - two-row sequencer and decoder for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Two row slots of exposure put the lit frame's photodiode reset under the
// dark frame's first row, so its exposure spans the dark frame's read.
module frame_harness #(
    parameter int INTEGRATION = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic rst,
    output logic tx,
    output logic drain_low,
    output logic sample,
    output logic calb,
    output logic sel0,
    output logic sel1,
    output logic az,
    output logic incol,
    output logic inref,
    output logic sht,
    output logic shb,
    output logic shh,
    output logic done
);

    logic       row;
    logic       sel_en;
    logic [1:0] sel;

    row_sequencer #(.ROWS(2)) sequencer (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .integration (16'(INTEGRATION)),
        .rst         (rst),
        .tx          (tx),
        .drain_low   (drain_low),
        .sample      (sample),
        .calb        (calb),
        .row         (row),
        .sel_en      (sel_en),
        .az          (az),
        .incol       (incol),
        .inref       (inref),
        .sht         (sht),
        .shb         (shb),
        .shh         (shh),
        .done        (done)
    );

    row_decoder #(.ROWS(2)) decoder (
        .row    (row),
        .sel_en (sel_en),
        .sel    (sel)
    );

    assign sel0 = sel[0];
    assign sel1 = sel[1];

endmodule

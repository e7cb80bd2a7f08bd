// ----------------------------------------------------------------------------
// row_decoder.sv - row address to SEL lines
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// The sequencer changes the address only while sel_en is low, so the lines
// cannot glitch through a decode in progress.
module row_decoder #(
    parameter int ROWS      = 2,
    localparam int ROW_BITS = (ROWS > 1) ? $clog2(ROWS) : 1
) (
    input  logic [ROW_BITS-1:0] row,
    input  logic                sel_en,
    output logic [ROWS-1:0]     sel
);

    always_comb begin
        sel = '0;
        if (sel_en && int'(row) < ROWS)
            sel[row] = 1'b1;
    end

endmodule

// ----------------------------------------------------------------------------
// readout_column_line.sv - column line, SF2 and VREF replica
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module readout_column_line #(
    parameter int  ROWS       = 2,
    parameter real VCLAMP     = 1.40,
    parameter real VREF       = 0.72,
    parameter real A2         = 0.85,
    parameter real COL_OFFSET = 0.0
) (
    input  logic [ROWS-1:0] sel,
    input  real             y [ROWS],
    output real             col, vref
);

    real vclamp, a2, col_offset;
    real top;
    logic selected;

    initial begin
        vclamp     = VCLAMP;
        vref       = VREF;
        a2         = A2;
        col_offset = COL_OFFSET;
        void'($value$plusargs("vclamp=%f", vclamp));
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("col_offset=%f", col_offset));
    end

    // The highest selected gate takes the line. With no row selected the
    // sink pulls the line to ground.
    always @* begin
        selected = 1'b0;
        top      = 0.0;
        for (int row = 0; row < ROWS; row++) begin
            if (sel[row] && (!selected || y[row] > top)) begin
                top      = y[row];
                selected = 1'b1;
            end
        end
        col = selected ? vref + a2 * (top - vclamp) + col_offset : 0.0;
    end

endmodule

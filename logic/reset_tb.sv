// ----------------------------------------------------------------------------
// reset_tb.sv - sequencer outputs known through reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb #(
    parameter int ROWS = 4
);

    localparam real PERIOD   = 20.0;
    localparam int  ROW_BITS = (ROWS > 1) ? $clog2(ROWS) : 1;

    logic                clk = 1'b0;
    logic                rst_n;
    logic                start = 1'b0;
    logic [15:0]         integration = 16'd2;
    logic                rst, tx, drain_low, sample, calb, sel_en;
    logic                az, incol, inref, sht, shb, shh, done;
    logic [ROW_BITS-1:0] row;
    logic [ROWS-1:0]     sel;

    row_sequencer #(.ROWS(ROWS)) sequencer (.*);
    row_decoder   #(.ROWS(ROWS)) decoder   (.row(row), .sel_en(sel_en), .sel(sel));

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------------------
    // Watch
    // ------------------------------------------------------------------------

    // Every output bit is looked at each nanosecond; each unknown bit found
    // counts once per look.
    logic [ROWS+ROW_BITS+13-1:0] outputs;
    int unknown_outputs = 0;
    int looks           = 0;
    int idle_errors     = 0;

    assign outputs = {rst, tx, drain_low, sample, calb, row, sel_en, sel,
                      az, incol, inref, sht, shb, shh, done};

    always #1 begin
        looks++;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("unknown output bit %0d at %0.3f us", i, $realtime / 1000.0);
            end
    end

    // While reset is held every line sits at its idle level.
    task automatic check_idle(input string when);
        if (rst !== 1'b0 || tx !== 1'b0 || drain_low !== 1'b0 || sample !== 1'b0 ||
            calb !== 1'b1 || sel !== '0 || sel_en !== 1'b0 || az !== 1'b0 ||
            incol !== 1'b0 || inref !== 1'b0 || sht !== 1'b0 || shb !== 1'b0 || shh !== 1'b1 || done !== 1'b0) begin
            idle_errors++;
            $display("lines not idle %s at %0.3f us", when, $realtime / 1000.0);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        // reset from the first instant, with the clock running
        rst_n = 1'b0;
        #(3 * PERIOD + 7);
        check_idle("in the first reset");
        rst_n = 1'b1;
        start = 1'b1;

        // into the second row of the first read, then reset off the clock edge
        wait (sel[1] === 1'b1);
        #(40 * PERIOD + 3);
        rst_n = 1'b0;
        #1 check_idle("in the reset during a read");
        #(5 * PERIOD);
        check_idle("after 5 clocks of reset");
        rst_n = 1'b1;

        // a whole frame after the second reset
        @(posedge done);
        @(posedge done);
        #(5 * PERIOD);

        $display("looks           = %0d", looks);
        $display("idle_errors     = %0d", idle_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

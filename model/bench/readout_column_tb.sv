// ----------------------------------------------------------------------------
// readout_column_tb.sv - one frame through the column model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// The global phase follows the transistor benches' pixel phase and each row
// read the sequencer's row slot, so the model and transistor runs line up.
module readout_column_tb;

    parameter int ROWS = 2;

    localparam realtime TICK       = 20.0;
    localparam realtime FD_SAMPLE  = 5700.0;
    localparam realtime SIG_SAMPLE = 7520.0;
    localparam realtime READ_START = 7600.0;
    localparam int      ROW_TICKS  = 200;

    logic            rst, tx, drain_low, sample, calb;
    logic [ROWS-1:0] sel;
    logic            az, incol, inref, sht, shb, shh;
    real             light [ROWS];
    real             col, aout, shout, vref;
    real             fd [ROWS];
    real             y [ROWS];

    real             photocurrent [ROWS];
    real             fd_reset_sample [ROWS];
    real             fd_signal_sample [ROWS];
    real             col_read, aout_read;
    string           lights;
    int              file, status;

    readout_column #(.ROWS(ROWS)) dut (
        .rst(rst), .tx(tx), .drain_low(drain_low), .sample(sample), .calb(calb),
        .sel(sel), .az(az), .incol(incol), .inref(inref), .sht(sht), .shb(shb), .shh(shh),
        .light(light), .col(col), .aout(aout), .shout(shout),
        .fd(fd), .y(y), .vref(vref)
    );

    // ---------------------------------------------------------------- light levels
    initial begin
        if (!$value$plusargs("lights=%s", lights))
            $fatal(1, "no +lights=FILE given");
        file = $fopen(lights, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", lights);
        for (int row = 0; row < ROWS; row++) begin
            status = $fscanf(file, "%f", photocurrent[row]);
            if (status != 1)
                $fatal(1, "%s: no photocurrent for row %0d", lights, row);
        end
        $fclose(file);
    end

    task automatic shine(input logic on);
        for (int row = 0; row < ROWS; row++)
            light[row] = on ? photocurrent[row] : 0.0;
    endtask

    // A time already passed is a slip in the schedule, not a zero delay.
    task automatic wait_until(input realtime when);
        if (when < $realtime)
            $fatal(1, "wait_until(%0.1f) at %0.1f ns", when, $realtime);
        #(when - $realtime);
    endtask

    // ---------------------------------------------------------------- frame
    initial begin
        {rst, tx, drain_low, sample, sel, az, incol, inref, sht, shb} = '0;
        calb = 1'b1;
        shh  = 1'b1;
        for (int row = 0; row < ROWS; row++)
            light[row] = 0.0;

        // photodiode reset, then the light
        // The light stays on for 4.78 us from TX falling, the exposure that
        // model_run.py divides each charge by, and so ends before the transfer.
        wait_until(20.0);    {rst, tx} = 2'b11;
        wait_until(900.0);   rst = 1'b0;
        wait_until(1020.0);  tx = 1'b0; shine(1'b1);

        // FD reset and reset sample
        wait_until(3000.0);  rst = 1'b1;
        wait_until(3500.0);  rst = 1'b0;
        wait_until(3520.0);  {sample, drain_low} = 2'b11; calb = 1'b0;
        wait_until(3720.0);  drain_low = 1'b0;
        wait_until(FD_SAMPLE);
        for (int row = 0; row < ROWS; row++)
            fd_reset_sample[row] = fd[row];
        wait_until(5720.0);  calb = 1'b1;

        // precharge with FD at its reset level, isolate, transfer
        wait_until(5740.0);  drain_low = 1'b1;
        wait_until(5800.0);  shine(1'b0);
        wait_until(5940.0);  sample = 1'b0;
        wait_until(5960.0);  drain_low = 1'b0;
        wait_until(5980.0);  tx = 1'b1;
        wait_until(6480.0);  tx = 1'b0;

        // signal sample
        wait_until(6500.0);  sample = 1'b1;
        wait_until(SIG_SAMPLE);
        for (int row = 0; row < ROWS; row++)
            fd_signal_sample[row] = fd[row];
        wait_until(7540.0);  sample = 1'b0;

        // row reads in the sequencer's slot
        for (int row = 0; row < ROWS; row++) begin
            wait_until(READ_START + row * ROW_TICKS * TICK);
            #(3 * TICK)  sel[row] = 1'b1;
            #(TICK)      {az, incol} = 2'b11;
            #(100 * TICK) begin col_read = col; az = 1'b0; end
            #(TICK)      incol = 1'b0;
            #(TICK)      inref = 1'b1;
            #(TICK)      shh = 1'b0;
            #(TICK)      {sht, shb} = 2'b11;
            #(85 * TICK) aout_read = aout;
            #(TICK)      shb = 1'b0;
            #(TICK)      sht = 1'b0;
            #(TICK)      shh = 1'b1;
            #(TICK)      inref = 1'b0;
            #(TICK)      sel[row] = 1'b0;
            #(TICK);
            $display("row %0d light %.9e fd_volts %.9e col %.9e aout %.9e shout %.9e vref %.9e",
                     row, photocurrent[row], fd_reset_sample[row] - fd_signal_sample[row],
                     col_read, aout_read, shout, vref);
        end
        $finish;
    end

endmodule

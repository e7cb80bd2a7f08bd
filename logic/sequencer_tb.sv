// ----------------------------------------------------------------------------
// sequencer_tb.sv - self-checking sequencer testbench around the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_tb #(
    parameter int ROWS   = 8,
    parameter int FRAMES = 3
);

    // ------------------------------------------------------------------------
    // Timing of the plan, in 20 ns ticks
    // ------------------------------------------------------------------------

    localparam real PERIOD        = 20.0;
    localparam int  T_ROW         = 200;
    localparam int  FD_RESET      = 25;
    localparam int  PRECHARGE     = 10;
    localparam int  RESET_SAMPLE  = 100;
    localparam int  TRANSFER      = 25;
    localparam int  SIGNAL_SAMPLE = 52;
    localparam int  GLOBAL        = 230;
    localparam int  ROW_GAP       = 3;
    localparam int  AUTOZERO      = 100;
    localparam int  PD_RESET      = 50;
    localparam int  PD_RELEASE    = 2;
    localparam int  MIN_EXPOSURE  = 150;

    // settings run in turn: zero, short, long, the whole read, longer than it
    localparam int SETTINGS = 5;
    int settings [SETTINGS] = '{0, 1, ROWS - 3, ROWS, ROWS + 4};

    // S/H level tolerance against the charge the model was given
    localparam real LEVEL_TOLERANCE = 2e-3;

    // ------------------------------------------------------------------------
    // Sequencer, decoder and model
    // ------------------------------------------------------------------------

    localparam int ROW_BITS = (ROWS > 1) ? $clog2(ROWS) : 1;

    logic                clk = 1'b0;
    logic                rst_n = 1'b0;
    logic                start = 1'b0;
    logic [15:0]         integration = '0;
    logic                rst, tx, drain_low, sample, calb, sel_en;
    logic                az, incol, inref, sht, shb, shh, done;
    logic [ROW_BITS-1:0] row;
    logic [ROWS-1:0]     sel;
    real                 light [ROWS];
    real                 col, aout, shout;

    row_sequencer #(.ROWS(ROWS)) sequencer (.*);
    row_decoder   #(.ROWS(ROWS)) decoder   (.row(row), .sel_en(sel_en), .sel(sel));

    readout_column #(.ROWS(ROWS)) column (
        .rst(rst), .tx(tx), .drain_low(drain_low), .sample(sample), .calb(calb),
        .sel(sel), .az(az), .incol(incol), .inref(inref), .sht(sht), .shb(shb), .shh(shh),
        .light(light), .col(col), .aout(aout), .shout(shout)
    );

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------------------
    // Failure log
    // ------------------------------------------------------------------------

    int failures        = 0;
    int order_checks    = 0;
    int overlap_checks  = 0;
    int row_checks      = 0;
    int exposure_checks = 0;
    int level_checks    = 0;
    int first_exposures = 0;
    int later_exposures = 0;
    int first_error     = 0;
    int later_error     = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    task automatic expect_order(input string what, input int earlier, input int later);
        order_checks++;
        if (earlier < 0 || later < 0 || earlier >= later)
            fail($sformatf("%s (ticks %0d, %0d)", what, earlier, later));
    endtask

    task automatic expect_ticks(input string what, input int opened, input int closed, input int ticks);
        order_checks++;
        if (opened < 0 || closed - opened != ticks)
            fail($sformatf("%s lasts %0d ticks, %0d expected", what, closed - opened, ticks));
    endtask

    // ------------------------------------------------------------------------
    // Tick trace
    // ------------------------------------------------------------------------

    // Every output is sampled mid-tick, so edges from one clock edge are seen
    // together and compared as whole ticks.
    int          now = 0;
    logic [12:0] bus, last_bus;
    logic [ROWS-1:0] last_sel;

    localparam int RST = 0, TX = 1, DRAIN_LOW = 2, SAMPLE = 3, CALB = 4, AZ = 5,
                   INCOL = 6, INREF = 7, SHT = 8, SHB = 9, SHH = 10, SEL = 11, DONE = 12;

    function automatic logic rose(input int bit_index);
        return !last_bus[bit_index] && bus[bit_index];
    endfunction

    function automatic logic fell(input int bit_index);
        return last_bus[bit_index] && !bus[bit_index];
    endfunction

    // ------------------------------------------------------------------------
    // Checker state
    // ------------------------------------------------------------------------

    // global phase
    int fd_reset_on = -1, sample_on = -1, precharge_off = -1, clamp_off = -1;
    int precharge_on = -1, isolate = -1, drain_high = -1;
    int transfer_tx_on = -1, transfer_tx_off = -1, signal_on = -1;

    // photodiode reset
    int pd_on = -1, pd_rst_off = -1, pd_tx_off = -1;
    logic pd_reset = 1'b0, pd_drain_low = 1'b0;
    int exposure_start = -1;

    // row read, ticks of the first edge of each kind in the slot
    int sel_on = -1, az_on = -1, az_off = -1, incol_on = -1, incol_off = -1, inref_on = -1, inref_off = -1;
    int shh_off = -1, sht_on = -1, shb_on = -1, shb_off = -1, sht_off = -1, shh_on = -1;
    int selected = -1, next_row = 0, rows_read = 0;

    // held level due after the current row
    int  level_row = -1, level_tick = -1;
    real expected_level;

    // frame bookkeeping
    int frame = 0, setting = 0, exposure [ROWS];
    int frame_exposure = -1, frame_start = -1, read_start = -1;
    logic frame_open = 1'b0;

    // ------------------------------------------------------------------------
    // Checks on every tick
    // ------------------------------------------------------------------------

    always @(negedge clk) if (rst_n) begin
        bus = {done, |sel, shh, shb, sht, inref, incol, az, calb, sample, drain_low, tx, rst};
        if (now == 0) begin
            last_bus = bus;
            last_sel = sel;
        end
        now++;
        if (level_row >= 0 && now == level_tick)
            judge_level();

        // switches that must never be on together
        overlap_checks++;
        if (az && inref)                      fail("AZ and INREF both closed");
        if (incol && inref)                   fail("INCOL and INREF both closed");
        if ((sht || shb) && shh)              fail("S/H track switch closed during hold");
        if ($countones(sel) > 1)              fail("two rows selected");
        if (sample && sel != '0)              fail("pixel sampling during a row read");
        if (!calb && sel != '0)               fail("clamp closed during a row read");
        if (rst && sample)                    fail("RST high while SF1 samples");
        if (tx && sample)                     fail("TX high with SAMPLE closed");
        if (tx && drain_low)                  fail("TX high with DRAIN low");
        if (drain_low && fd_reset_on < 0)     fail("DRAIN low outside the global phase");
        if (!calb && !sample)                 fail("clamp closed outside the reset sample");
        if ((az || incol || inref || sht || shb) && sel == '0)
                                              fail("column switch active with no row selected");

        // global edges only in row gaps, never with a column edge
        if (bus[CALB:RST] != last_bus[CALB:RST]) begin
            overlap_checks++;
            if (sel != '0 || last_sel != '0)
                fail("global edge during a row read");
            if (bus[SHH:AZ] != last_bus[SHH:AZ])
                fail("global edge on the same tick as a column edge");
        end

        // photodiode reset: RST and TX rise together outside the samples
        if (rose(RST) && rose(TX)) begin
            pd_reset = 1'b1;
            pd_drain_low = 1'b0;
            pd_on = now;
            pd_rst_off = -1; pd_tx_off = -1;
        end
        if (pd_reset) begin
            if (drain_low)                           pd_drain_low = 1'b1;
            if (fell(RST))                           pd_rst_off = now;
            if (fell(TX)) begin
                pd_tx_off = now;
                exposure_start = now;
                pd_reset = 1'b0;
                order_checks++;
                if (pd_rst_off - pd_on < PD_RESET)
                    fail($sformatf("photodiode reset lasts %0d ticks", pd_rst_off - pd_on));
                expect_ticks("release: RST falls, then TX", pd_rst_off, pd_tx_off, PD_RELEASE);
                order_checks++;
                if (pd_drain_low)
                    fail("DRAIN low during the photodiode reset or its release");
            end
        end

        // global phase
        if (rose(RST) && !tx && !pd_reset) begin
            if (frame_start >= 0 && frame > 0)
                $display("frame period setting %0d frame %0d: %0d ticks",
                         settings[setting], frame, now - frame_start);
            frame_start = now;
            fd_reset_on = now;
            if (frame_open && rows_read != ROWS)
                fail($sformatf("%0d of %0d rows read before the next global phase", rows_read, ROWS));
            frame_open = 1'b1;
            rows_read = 0;
            next_row = 0;
        end
        if (fell(RST) && fd_reset_on >= 0 && !pd_reset && sample_on < 0 && !tx)
            expect_ticks("FD reset", fd_reset_on, now, FD_RESET);

        // reset sample, then a second precharge with FD at its reset level
        if (rose(SAMPLE) && sample_on < 0) begin
            sample_on = now;
            order_checks++;
            if (calb || !drain_low || rst)
                fail("reset sample must start with CALB low, DRAIN low and RST low");
            expect_order("FD reset before the reset sample", fd_reset_on, now);
        end
        if (sample && sample_on >= 0 && isolate < 0) begin
            if (fell(DRAIN_LOW) && precharge_off < 0 && clamp_off < 0) begin
                precharge_off = now;
                expect_ticks("precharge", sample_on, now, PRECHARGE);
            end
            if (rose(CALB)) begin
                clamp_off = now;
                expect_ticks("reset sample t1", precharge_off, now, RESET_SAMPLE);
            end
            if (rose(DRAIN_LOW) && clamp_off >= 0 && precharge_on < 0) begin
                precharge_on = now;
                expect_order("clamp opens before the second precharge", clamp_off, now);
            end
        end

        // isolate: SAMPLE opens while DRAIN is still low
        if (fell(SAMPLE) && sample_on >= 0 && isolate < 0) begin
            isolate = now;
            expect_ticks("second precharge with SAMPLE closed", precharge_on, now, PRECHARGE);
            order_checks++;
            if (!drain_low)
                fail("SAMPLE opens after DRAIN has returned high");
        end
        if (fell(DRAIN_LOW) && isolate >= 0 && drain_high < 0) begin
            drain_high = now;
            expect_order("isolate: SAMPLE opens before DRAIN returns high", isolate, now);
        end

        // transfer with DRAIN high and X isolated, then the signal sample
        if (rose(TX) && !rst && isolate >= 0 && transfer_tx_on < 0) begin
            transfer_tx_on = now;
            expect_order("transfer: DRAIN high before TX rises", drain_high, now);
            check_exposure();
        end
        if (tx && isolate >= 0) begin
            order_checks++;
            if (drain_low || sample)
                fail("transfer: DRAIN low or SAMPLE closed while TX is high");
        end
        if (fell(TX) && transfer_tx_on >= 0 && transfer_tx_off < 0) begin
            transfer_tx_off = now;
            expect_ticks("transfer TX", transfer_tx_on, now, TRANSFER);
        end
        if (rose(SAMPLE) && isolate >= 0) begin
            signal_on = now;
            expect_ticks("signal sample: SAMPLE closes after TX falls", transfer_tx_off, now, 1);
        end
        if (fell(SAMPLE) && signal_on >= 0) begin
            expect_ticks("signal sample t2", signal_on, now, SIGNAL_SAMPLE);
            sample_on = -1; precharge_off = -1; clamp_off = -1;
            precharge_on = -1; isolate = -1; drain_high = -1;
            transfer_tx_on = -1; transfer_tx_off = -1; signal_on = -1;
        end

        // row read
        if (rose(SEL)) begin
            sel_on = now;
            if (rows_read == 0) begin
                read_start = now;
                expect_ticks("global phase to the first SEL", fd_reset_on, now, GLOBAL + ROW_GAP);
                fd_reset_on = -1;
            end
            az_on = -1; az_off = -1; incol_on = -1; incol_off = -1; inref_on = -1; inref_off = -1;
            shh_off = -1; sht_on = -1; shb_on = -1; shb_off = -1; sht_off = -1; shh_on = -1;
            selected = -1;
            for (int r = 0; r < ROWS; r++)
                if (sel[r]) selected = r;
            row_checks++;
            if (selected != next_row)
                fail($sformatf("row %0d read where row %0d was due", selected, next_row));
            next_row = selected + 1;
            rows_read++;
        end
        if (|sel) begin
            if (rose(AZ)  && az_on   < 0) az_on   = now;
            if (fell(AZ)  && az_off  < 0) az_off  = now;
            if (rose(INCOL) && incol_on  < 0) incol_on  = now;
            if (fell(INCOL) && incol_off < 0) incol_off = now;
            if (rose(INREF) && inref_on  < 0) inref_on  = now;
            if (fell(INREF) && inref_off < 0) inref_off = now;
            if (fell(SHH) && shh_off < 0) shh_off = now;
            if (rose(SHT) && sht_on  < 0) sht_on  = now;
            if (rose(SHB) && shb_on  < 0) shb_on  = now;
            if (fell(SHB) && shb_off < 0) shb_off = now;
            if (fell(SHT) && sht_off < 0) sht_off = now;
            if (rose(SHH) && shh_on  < 0) shh_on  = now;
        end
        if (fell(SEL)) begin
            expect_order("SEL rises before AZ", sel_on, az_on);
            expect_ticks("AZ phase", az_on, az_off, AUTOZERO);
            expect_ticks("INCOL closing after AZ", az_on, incol_on, 0);
            expect_ticks("AZ opens one tick before INCOL", az_off, incol_off, 1);
            expect_order("INCOL opens before INREF closes", incol_off, inref_on);
            expect_order("INREF closes before SHH opens", inref_on, shh_off);
            expect_order("SHH opens before SHT closes", shh_off, sht_on);
            expect_order("SHH opens before SHB closes", shh_off, shb_on);
            expect_order("SHB opens before SHT opens", shb_off, sht_off);
            expect_order("SHB closes before it opens", shb_on, shb_off);
            expect_order("SHT opens before SHH closes", sht_off, shh_on);
            expect_order("SHH closes before INREF opens", shh_on, inref_off);
            expect_order("INREF opens before SEL falls", inref_off, now);
            if (selected >= 0)
                check_level(selected);
        end

        // one done pulse after the last row
        if (rose(DONE)) begin
            $display("read setting %0d: %0d ticks from the first SEL to done",
                     settings[setting], now - read_start);
            row_checks++;
            if (rows_read != ROWS)
                fail($sformatf("done after %0d of %0d rows", rows_read, ROWS));
        end

        last_bus = bus;
        last_sel = sel;
    end

    // ------------------------------------------------------------------------
    // Exposure and held levels
    // ------------------------------------------------------------------------

    task automatic check_exposure();
        int expected, error;
        expected = settings[setting] * T_ROW;
        exposure_checks++;
        if (exposure_start < 0) begin
            fail("transfer with no photodiode reset before it");
        end else begin
            frame_exposure = now - exposure_start;
            error = (frame_exposure > expected) ? frame_exposure - expected : expected - frame_exposure;
            if (frame == 0) begin
                first_exposures++;
                if (error > first_error) first_error = error;
            end else begin
                later_exposures++;
                if (error > later_error) later_error = error;
            end
            if (frame_exposure - expected >= T_ROW || expected - frame_exposure >= T_ROW)
                fail($sformatf("setting %0d: exposure %0d ticks, %0d set (frame %0d)",
                               settings[setting], frame_exposure, expected, frame));

            // exact to the tick, except that no exposure is shorter than the global lead
            exposure_checks++;
            if (frame_exposure != ((expected > MIN_EXPOSURE) ? expected : MIN_EXPOSURE))
                fail($sformatf("setting %0d: exposure %0d ticks, not exactly the setting (frame %0d)",
                               settings[setting], frame_exposure, frame));
            $display("exposure setting %0d frame %0d: %0d ticks, %0d set",
                     settings[setting], frame, frame_exposure, expected);
        end
        exposure_start = -1;
        frame++;
    endtask

    // The hold is judged 2 ticks after SEL falls, against the level that the
    // light of that row gives over the exposure just measured. Charge made
    // while the transfer gate is open goes to FD with the rest, so the light
    // counts until TX falls at the end of the transfer.

    task automatic check_level(input int which);
        level_row = which;
        level_tick = now + 2;
    endtask

    // The chain of the plan, worked on the model's parameters: FD falls by
    // Q/C_FD, X by A1 times that, Y by KY times X, the column by A2 times Y,
    // and the amplifier and the inverting S/H scale it within their ranges.
    function automatic real clip(input real value, input real low, input real high);
        clip = (value < low) ? low : (value > high) ? high : value;
    endfunction

    function automatic real held_level(input real charge);
        real fd_step, x, y, column_level, amplified;
        fd_step = charge / column.C_FD;
        if (fd_step > column.FD_RESET - column.FD_MIN)
            fd_step = column.FD_RESET - column.FD_MIN;
        x = column.X_DARK - column.A1 * fd_step;
        if (x < column.X_LOW)
            x = column.X_LOW;
        y            = column.VCLAMP + column.PEDESTAL + column.KY * (x - column.X_DARK);
        column_level = column.VREF + column.A2 * (y - column.VCLAMP) + column.COL_OFFSET;
        amplified    = clip(column.VCM + column.AMP_GAIN * (column_level - column.VREF) + column.AMP_OFFSET,
                            column.AOUT_MIN, column.AOUT_MAX);
        held_level   = clip(column.VCMSH + column.SH_GAIN * (column.VRH - amplified) + column.SH_OFFSET,
                            column.SHOUT_MIN, column.SHOUT_MAX);
    endfunction

    // charge for 200 mV at the column line
    function automatic real full_scale_charge();
        full_scale_charge = 0.2 / (column.KY * column.A1 * column.A2) * column.C_FD;
    endfunction

    task automatic judge_level();
        expected_level = held_level(light[level_row] * (frame_exposure + TRANSFER) * PERIOD * 1e-9);
        level_checks++;
        if (shout - expected_level > LEVEL_TOLERANCE || expected_level - shout > LEVEL_TOLERANCE)
            fail($sformatf("row %0d held %.4f V, %.4f V expected", level_row, shout, expected_level));
        level_row = -1;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Light per row steps from dark to about 80% of full scale at each setting.
    task automatic set_light(input int slots);
        real seconds;
        seconds = ((slots * T_ROW > MIN_EXPOSURE) ? slots * T_ROW : MIN_EXPOSURE) * PERIOD * 1e-9;
        for (int r = 0; r < ROWS; r++)
            light[r] = full_scale_charge() * 0.8 * r / (ROWS - 1) / seconds;
    endtask

    initial begin
        last_bus = '0;
        last_sel = '0;
        for (int r = 0; r < ROWS; r++) light[r] = 0.0;
        #(5 * PERIOD + 3);
        rst_n = 1'b1;

        for (setting = 0; setting < SETTINGS; setting++) begin
            integration = settings[setting];
            set_light(settings[setting]);
            frame = 0;
            frame_start = -1;
            frame_open = 1'b0;
            exposure_start = -1;
            @(negedge clk) start = 1'b1;

            // start drops at the last transfer, so no reset runs under its read
            wait (frame == FRAMES);
            start = 1'b0;
            @(posedge done);
            repeat (4) @(negedge clk);
            if (frame != FRAMES)
                fail($sformatf("setting %0d: %0d frames, %0d expected", settings[setting], frame, FRAMES));
            if (rows_read != ROWS)
                fail($sformatf("setting %0d: last frame read %0d rows", settings[setting], rows_read));
        end

        $display("order_checks    = %0d", order_checks);
        $display("overlap_checks  = %0d", overlap_checks);
        $display("row_checks      = %0d", row_checks);
        $display("exposure_checks = %0d", exposure_checks);
        $display("first_exposures = %0d", first_exposures);
        $display("later_exposures = %0d", later_exposures);
        $display("level_checks    = %0d", level_checks);
        $display("first_exposure_error_us = %0.3f", first_error * PERIOD / 1000.0);
        $display("later_exposure_error_us = %0.3f", later_error * PERIOD / 1000.0);
        $display("failures        = %0d", failures);
        $finish;
    end

endmodule

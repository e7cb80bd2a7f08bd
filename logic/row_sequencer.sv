// ----------------------------------------------------------------------------
// row_sequencer.sv - global shutter row timing
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Durations are in clock ticks (20 ns at 50 MHz).
module row_sequencer #(
    parameter int ROWS             = 2,
    parameter int T_PD_RESET       = 50,
    parameter int T_PD_RELEASE     = 2,
    parameter int T_FD_RESET       = 25,
    parameter int T_PRECHARGE      = 10,
    parameter int T_RESET_SAMPLE   = 100,
    parameter int T_TRANSFER       = 25,
    parameter int T_SIGNAL_SAMPLE  = 52,
    parameter int T_ROW            = 200,
    parameter int T_AUTOZERO       = 100,
    parameter int T_ROW_GAP        = 3,
    localparam int ROW_BITS        = (ROWS > 1) ? $clog2(ROWS) : 1
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic [15:0]         integration,
    output logic                rst,
    output logic                tx,
    output logic                drain_low,
    output logic                sample,
    output logic                calb,
    output logic [ROW_BITS-1:0] row,
    output logic                sel_en,
    output logic                az,
    output logic                incol,
    output logic                inref,
    output logic                sht,
    output logic                shb,
    output logic                shh,
    output logic                done
);

    // ------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------

    // global phase, ticks from the FD reset
    localparam int SAMPLE_ON     = T_FD_RESET + 1;
    localparam int PRECHARGE_END = SAMPLE_ON + T_PRECHARGE;
    localparam int CLAMP_OFF     = PRECHARGE_END + T_RESET_SAMPLE;

    // X is precharged again while FD still sits at its reset level, because
    // SF1 can pull X down to the low DRAIN only while FD is above its
    // threshold. SAMPLE then isolates X before DRAIN returns high, and TX
    // pulses with SF1's source floating.
    localparam int PRECHARGE_ON  = CLAMP_OFF + 1;
    localparam int ISOLATE       = PRECHARGE_ON + T_PRECHARGE;
    localparam int DRAIN_HIGH    = ISOLATE + 1;
    localparam int TX_ON         = DRAIN_HIGH + 1;
    localparam int TX_OFF        = TX_ON + T_TRANSFER;
    localparam int SIGNAL_ON     = TX_OFF + 1;
    localparam int SAMPLE_OFF    = SIGNAL_ON + T_SIGNAL_SAMPLE;
    localparam int GLOBAL_TICKS  = SAMPLE_OFF + T_ROW_GAP;

    // row slot, ticks from the slot start
    // The Cf reset switch opens one tick before the COL switch, so the COL
    // switch's charge lands on a driven summing node, and INREF closes a tick
    // after INCOL opens.
    localparam int SEL_ON        = T_ROW_GAP;
    localparam int AZ_ON         = SEL_ON + 1;
    localparam int AZ_OFF        = AZ_ON + T_AUTOZERO;
    localparam int INCOL_OFF     = AZ_OFF + 1;
    localparam int INREF_ON      = INCOL_OFF + 1;
    localparam int SHH_OFF       = INREF_ON + 1;
    localparam int SHT_ON        = SHH_OFF + 1;
    localparam int SHB_ON        = SHT_ON;
    localparam int SEL_OFF       = T_ROW - T_ROW_GAP;
    localparam int INREF_OFF     = SEL_OFF - 1;
    localparam int SHH_ON        = INREF_OFF - 1;
    localparam int SHT_OFF       = SHH_ON - 1;
    localparam int SHB_OFF       = SHT_OFF - 1;

    // TX falls on the tick the open count starts, so a global phase entered
    // when the count runs out puts TX's transfer edge exactly one exposure
    // after its release edge.
    localparam int EXPOSURE_LEAD = TX_ON + 1;

    localparam int TICK_MAX      = (GLOBAL_TICKS > T_ROW) ? GLOBAL_TICKS : T_ROW;
    localparam int TICK_BITS     = $clog2(TICK_MAX + 1);
    localparam int COUNT_BITS    = 16 + $clog2(T_ROW + 1);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, EXPOSE, GLOBAL, READ} phase_t;
    typedef enum logic [1:0] {SHUTTER_IDLE, SHUTTER_RESET, SHUTTER_RELEASE, SHUTTER_OPEN} shutter_t;

    phase_t                phase, phase_next;
    shutter_t              shutter, shutter_next;
    logic [TICK_BITS-1:0]  tick, tick_next;
    logic [ROW_BITS-1:0]   row_count, row_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic [15:0]           slots, slots_next;
    logic [COUNT_BITS-1:0] exposure_ticks;
    logic                  frame_end, exposed, read_start, slot_start, release_next;

    // Integration is taken while idle and again as each read starts, which
    // is when the next frame's photodiode reset gets scheduled.
    assign read_start = phase != READ && phase_next == READ;
    assign slots_next = (phase == IDLE || read_start) ? integration : slots;

    assign exposure_ticks = slots_next * T_ROW;
    assign exposed        = shutter == SHUTTER_OPEN && count == '0;

    // phase sequence
    always_comb begin
        phase_next = phase;
        tick_next  = tick + 1'b1;
        row_next   = row_count;
        frame_end  = 1'b0;

        case (phase)
            IDLE: begin
                tick_next = '0;
                if (start)
                    phase_next = EXPOSE;
            end

            EXPOSE: begin
                tick_next = '0;
                if (exposed)
                    phase_next = GLOBAL;
            end

            GLOBAL: begin
                if (int'(tick) == GLOBAL_TICKS - 1) begin
                    phase_next = READ;
                    tick_next  = '0;
                    row_next   = '0;
                end
            end

            READ: begin
                if (int'(tick) == T_ROW - 1) begin
                    tick_next = '0;
                    if (int'(row_count) == ROWS - 1) begin
                        frame_end  = 1'b1;
                        phase_next = IDLE;
                        if (start && exposed)
                            phase_next = GLOBAL;
                        else if (start)
                            phase_next = EXPOSE;
                    end else begin
                        row_next = row_count + 1'b1;
                    end
                end
            end

            default: phase_next = IDLE;
        endcase
    end

    // ------------------------------------------------------------------------
    // Photodiode reset and exposure
    // ------------------------------------------------------------------------

    // Under a read the reset rises as slot ROWS - integration starts (slot 0
    // for an exposure longer than the read) and is released at the end of
    // that slot, so every global edge falls in a row gap. The release then
    // lies less than one slot short of the exposure, and the open count holds
    // the global phase back by the rest. A zero setting, or a frame with no
    // read under way, resets after the read.
    assign slot_start   = phase_next == READ && tick_next == '0;
    assign release_next = (phase_next == READ && int'(tick_next) == T_ROW - 1) ||
                          phase_next == EXPOSE;

    always_comb begin
        shutter_next = shutter;
        count_next   = count;

        case (shutter)
            SHUTTER_IDLE: begin
                if (phase_next == EXPOSE ||
                    (start && slot_start && slots_next != '0 &&
                     int'(row_next) + int'(slots_next) >= ROWS)) begin
                    shutter_next = SHUTTER_RESET;
                    count_next   = '0;
                end
            end

            SHUTTER_RESET: begin
                count_next = count + 1'b1;
                if (release_next && int'(count) + 1 >= T_PD_RESET) begin
                    shutter_next = SHUTTER_RELEASE;
                    count_next   = '0;
                end
            end

            // RST falls and TX follows T_PD_RELEASE ticks later with DRAIN
            // high and SAMPLE low, as at the transfer. The TX channel charge
            // left on PD is then the same at both, so FD keeps its charge
            // between the two samples.
            SHUTTER_RELEASE: begin
                count_next = count + 1'b1;
                if (int'(count) + 1 >= T_PD_RELEASE) begin
                    shutter_next = SHUTTER_OPEN;
                    count_next   = (exposure_ticks > EXPOSURE_LEAD) ?
                                   exposure_ticks - EXPOSURE_LEAD : '0;
                end
            end

            SHUTTER_OPEN: begin
                if (count != '0)
                    count_next = count - 1'b1;
            end

            default: ;
        endcase

        // the transfer ends the exposure; a stopped sequence drops it
        if (phase_next == GLOBAL || phase_next == IDLE)
            shutter_next = SHUTTER_IDLE;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            shutter   <= SHUTTER_IDLE;
            tick      <= '0;
            row_count <= '0;
            count     <= '0;
            slots     <= '0;
        end else begin
            phase     <= phase_next;
            shutter   <= shutter_next;
            tick      <= tick_next;
            row_count <= row_next;
            count     <= count_next;
            slots     <= slots_next;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // Outputs are decoded from the next state and registered, so every edge
    // leaves a flop on the clock edge that starts its tick.
    function automatic logic in_window(input int value, input int first, input int last);
        return value >= first && value < last;
    endfunction

    logic global_next, read_next, shutter_reset_next, release_tx_next;
    int   at;

    assign global_next        = phase_next == GLOBAL;
    assign read_next          = phase_next == READ;
    assign shutter_reset_next = shutter_next == SHUTTER_RESET;
    assign release_tx_next    = shutter_next == SHUTTER_RELEASE;
    assign at                 = int'(tick_next);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst       <= 1'b0;
            tx        <= 1'b0;
            drain_low <= 1'b0;
            sample    <= 1'b0;
            calb      <= 1'b1;
            row       <= '0;
            sel_en    <= 1'b0;
            az        <= 1'b0;
            incol     <= 1'b0;
            inref     <= 1'b0;
            sht       <= 1'b0;
            shb       <= 1'b0;
            shh       <= 1'b1;
            done      <= 1'b0;
        end else begin
            rst       <= shutter_reset_next || (global_next && at < T_FD_RESET);
            tx        <= shutter_reset_next || release_tx_next ||
                         (global_next && in_window(at, TX_ON, TX_OFF));
            drain_low <= global_next && (in_window(at, SAMPLE_ON, PRECHARGE_END) ||
                                         in_window(at, PRECHARGE_ON, DRAIN_HIGH));
            sample    <= global_next && (in_window(at, SAMPLE_ON, ISOLATE) ||
                                         in_window(at, SIGNAL_ON, SAMPLE_OFF));
            calb      <= !(global_next && in_window(at, SAMPLE_ON, CLAMP_OFF));
            row       <= row_next;
            sel_en    <= read_next && in_window(at, SEL_ON, SEL_OFF);
            az        <= read_next && in_window(at, AZ_ON, AZ_OFF);
            incol     <= read_next && in_window(at, AZ_ON, INCOL_OFF);
            inref     <= read_next && in_window(at, INREF_ON, INREF_OFF);
            sht       <= read_next && in_window(at, SHT_ON, SHT_OFF);
            shb       <= read_next && in_window(at, SHB_ON, SHB_OFF);
            shh       <= !(read_next && in_window(at, SHH_OFF, SHH_ON));
            done      <= frame_end;
        end
    end

endmodule

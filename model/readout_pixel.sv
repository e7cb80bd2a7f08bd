// ----------------------------------------------------------------------------
// readout_pixel.sv - pixel with in-pixel CDS, real-number model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module readout_pixel #(
    parameter real VCLAMP   = 1.40,
    parameter real FD_RESET = 1.17,
    parameter real FD_MIN   = 0.30,
    parameter real C_FD     = 1.5e-15,
    parameter real Q_FULL   = 6.0e-15,
    parameter real A1       = 0.87,
    parameter real X_DARK   = 0.60,
    parameter real X_LOW    = 0.0,
    parameter real KY       = 0.959,
    parameter real PEDESTAL = 0.0
) (
    input  logic rst, tx, drain_low, sample, calb,
    input  real  light,
    output real  charge, fd, x, y
);

    real     vclamp, fd_reset, fd_min, c_fd, q_full, a1, x_dark, x_low, ky, pedestal;
    real     current, follower, x_release, y_release;
    realtime since;
    logic    was_emptied, was_transferring, released;

    initial begin
        vclamp   = VCLAMP;
        fd_reset = FD_RESET;
        fd_min   = FD_MIN;
        c_fd     = C_FD;
        q_full   = Q_FULL;
        a1       = A1;
        x_dark   = X_DARK;
        x_low    = X_LOW;
        ky       = KY;
        pedestal = PEDESTAL;
        void'($value$plusargs("vclamp=%f", vclamp));
        void'($value$plusargs("fd_reset=%f", fd_reset));
        void'($value$plusargs("fd_min=%f", fd_min));
        void'($value$plusargs("c_fd=%f", c_fd));
        void'($value$plusargs("q_full=%f", q_full));
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("x_dark=%f", x_dark));
        void'($value$plusargs("x_low=%f", x_low));
        void'($value$plusargs("ky=%f", ky));
        void'($value$plusargs("pedestal=%f", pedestal));

        charge           = 0.0;
        current          = 0.0;
        since            = 0.0;
        fd               = fd_reset;
        x                = x_dark;
        y                = vclamp;
        x_release        = x_dark;
        y_release        = vclamp;
        was_emptied      = 1'b0;
        was_transferring = 1'b0;
        released         = 1'b0;
    end

    // charge to FD, FD stops at the pinning level and the rest stays behind
    task automatic transfer;
        real moved;
        moved = charge;
        if (fd - moved / c_fd < fd_min)
            moved = (fd - fd_min) * c_fd;
        if (moved < 0.0)
            moved = 0.0;
        fd     = fd - moved / c_fd;
        charge = charge - moved;
    endtask

    // photocurrent over the interval that just ended, in the state it had
    task automatic collect;
        real gathered;
        gathered = current * ($realtime - since) * 1.0e-9;
        since    = $realtime;
        if (!was_emptied) begin
            charge = charge + gathered;
            if (charge > q_full)
                charge = q_full;
            if (was_transferring)
                transfer();
        end
    endtask

    always @(rst, tx, drain_low, sample, calb, light) begin
        collect();
        current          = light;
        was_emptied      = rst && tx;
        was_transferring = tx && !rst;

        // photodiode and FD
        if (rst && tx)
            charge = 0.0;
        if (rst)
            fd = fd_reset;
        else if (tx)
            transfer();

        // X: precharge, then SF1's charge
        // SF1 has no bias current, so with DRAIN high it can only raise X to
        // its follower level, never pull it down. Each sample therefore
        // starts from the DRAIN-low precharge, and X holds while SAMPLE is low.
        follower = x_dark + a1 * (fd - fd_reset);
        if (sample && drain_low)
            x = x_low;
        else if (sample && x < follower)
            x = follower;

        // Y clamped, then moved by charge conservation on C2 and Cp
        if (!calb) begin
            y        = vclamp;
            released = 1'b0;
        end else if (!released) begin
            released  = 1'b1;
            x_release = x;
            y_release = vclamp + pedestal;
            y         = y_release;
        end else begin
            y = y_release + ky * (x - x_release);
        end
    end

endmodule

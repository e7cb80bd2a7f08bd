// ----------------------------------------------------------------------------
// readout_column.sv - one readout column, real-number model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module readout_column #(
    parameter int  ROWS       = 2,

    // pixel
    parameter real VCLAMP     = 1.40,
    parameter real FD_RESET   = 1.17,
    parameter real FD_MIN     = 0.30,
    parameter real C_FD       = 1.5e-15,
    parameter real Q_FULL     = 6.0e-15,
    parameter real A1         = 0.87,
    parameter real X_DARK     = 0.60,
    parameter real X_LOW      = 0.0,
    parameter real KY         = 0.959,
    parameter real PEDESTAL   = 0.0,

    // column line
    parameter real VREF       = 0.72,
    parameter real A2         = 0.85,
    parameter real COL_OFFSET = 0.0,

    // column amplifier
    parameter real VCM        = 1.25,
    parameter real AMP_GAIN   = 4.0,
    parameter real AMP_OFFSET = 0.0,
    parameter real AOUT_MIN   = 0.25,
    parameter real AOUT_MAX   = 1.41,

    // sample-and-hold
    parameter real VCMSH      = 0.50,
    parameter real VRH        = 1.30,
    parameter real SH_GAIN    = 0.985,
    parameter real SH_OFFSET  = 0.0,
    parameter real SHOUT_MIN  = 0.0,
    parameter real SHOUT_MAX  = 1.80
) (
    input  logic            rst, tx, drain_low, sample, calb,
    input  logic [ROWS-1:0] sel,
    input  logic            az, incol, inref, sht, shb, shh,
    input  real             light [ROWS],
    output real             col, aout, shout,
    output real             fd [ROWS],
    output real             y [ROWS],
    output real             vref
);

    real charge [ROWS];
    real x [ROWS];

    // ---------------------------------------------------------------- pixels
    for (genvar row = 0; row < ROWS; row++) begin : rows
        readout_pixel #(
            .VCLAMP(VCLAMP), .FD_RESET(FD_RESET), .FD_MIN(FD_MIN), .C_FD(C_FD),
            .Q_FULL(Q_FULL), .A1(A1), .X_DARK(X_DARK), .X_LOW(X_LOW), .KY(KY),
            .PEDESTAL(PEDESTAL)
        ) pixel (
            .rst(rst), .tx(tx), .drain_low(drain_low), .sample(sample), .calb(calb),
            .light(light[row]),
            .charge(charge[row]), .fd(fd[row]), .x(x[row]), .y(y[row])
        );
    end

    // ---------------------------------------------------------------- column line
    readout_column_line #(
        .ROWS(ROWS), .VCLAMP(VCLAMP), .VREF(VREF), .A2(A2), .COL_OFFSET(COL_OFFSET)
    ) line (
        .sel(sel), .y(y), .col(col), .vref(vref)
    );

    // ---------------------------------------------------------------- amplifier
    readout_column_amp #(
        .VCM(VCM), .AMP_GAIN(AMP_GAIN), .AMP_OFFSET(AMP_OFFSET),
        .AOUT_MIN(AOUT_MIN), .AOUT_MAX(AOUT_MAX)
    ) amplifier (
        .az(az), .incol(incol), .inref(inref), .col(col), .vref(vref), .aout(aout)
    );

    // ---------------------------------------------------------------- S/H
    readout_sample_hold #(
        .VCMSH(VCMSH), .VRH(VRH), .SH_GAIN(SH_GAIN), .SH_OFFSET(SH_OFFSET),
        .SHOUT_MIN(SHOUT_MIN), .SHOUT_MAX(SHOUT_MAX)
    ) hold (
        .sht(sht), .shb(shb), .shh(shh), .in(aout), .shout(shout)
    );

endmodule

// ----------------------------------------------------------------------------
// readout_column_amp.sv - switched-capacitor column amplifier model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module readout_column_amp #(
    parameter real VCM        = 1.20,
    parameter real AMP_GAIN   = 4.0,
    parameter real AMP_OFFSET = 0.0,
    parameter real AOUT_MIN   = 0.25,
    parameter real AOUT_MAX   = 1.41
) (
    input  logic az, amp,
    input  real  col, vref,
    output real  aout
);

    real vcm, amp_gain, amp_offset, aout_min, aout_max;
    real sampled, level;

    initial begin
        vcm        = VCM;
        amp_gain   = AMP_GAIN;
        amp_offset = AMP_OFFSET;
        aout_min   = AOUT_MIN;
        aout_max   = AOUT_MAX;
        void'($value$plusargs("vcm=%f", vcm));
        void'($value$plusargs("amp_gain=%f", amp_gain));
        void'($value$plusargs("amp_offset=%f", amp_offset));
        void'($value$plusargs("aout_min=%f", aout_min));
        void'($value$plusargs("aout_max=%f", aout_max));
        sampled = 0.0;
        aout    = vcm;
    end

    // AZ samples COL on Cs in unity feedback, AMP moves Cs to VREF
    always @(az, amp, col, vref) begin
        if (az) begin
            sampled = col;
            aout    = vcm;
        end else if (amp) begin
            level = vcm + amp_gain * (sampled - vref) + amp_offset;
            if (level > aout_max)
                level = aout_max;
            if (level < aout_min)
                level = aout_min;
            aout = level;
        end
    end

endmodule

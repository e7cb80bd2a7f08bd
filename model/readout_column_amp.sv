// ----------------------------------------------------------------------------
// readout_column_amp.sv - switched-capacitor column amplifier model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module readout_column_amp #(
    parameter real VCM        = 1.25,
    parameter real AMP_GAIN   = 4.0,
    parameter real AMP_OFFSET = 0.0,
    parameter real AOUT_MIN   = 0.25,
    parameter real AOUT_MAX   = 1.41
) (
    input  logic az, incol, inref,
    input  real  col, vref,
    output real  aout
);

    real vcm, amp_gain, amp_offset, aout_min, aout_max;
    real sampled;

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

    function automatic real amplified(input real input_level);
        real out_level;
        out_level = vcm + amp_gain * (sampled - input_level) + amp_offset;
        if (out_level > aout_max)
            out_level = aout_max;
        if (out_level < aout_min)
            out_level = aout_min;
        return out_level;
    endfunction

    // AZ samples COL on Cs in unity feedback; once AZ opens, Cs is driven by
    // COL while INCOL stays closed and by VREF through INREF
    always @(az, incol, inref, col, vref) begin
        if (az) begin
            sampled = col;
            aout    = vcm;
        end else if (incol) begin
            aout = amplified(col);
        end else if (inref) begin
            aout = amplified(vref);
        end
    end

endmodule

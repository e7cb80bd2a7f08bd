// ----------------------------------------------------------------------------
// readout_sample_hold.sv - inverting bottom-plate S/H model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module readout_sample_hold #(
    parameter real VCMSH     = 0.50,
    parameter real VRH       = 1.30,
    parameter real SH_GAIN   = 0.985,
    parameter real SH_OFFSET = 0.0,
    parameter real SHOUT_MIN = 0.0,
    parameter real SHOUT_MAX = 1.80
) (
    input  logic sht, shb, shh,
    input  real  in,
    output real  shout
);

    real vcmsh, vrh, sh_gain, sh_offset, shout_min, shout_max;
    real top, sampled, level;

    initial begin
        vcmsh     = VCMSH;
        vrh       = VRH;
        sh_gain   = SH_GAIN;
        sh_offset = SH_OFFSET;
        shout_min = SHOUT_MIN;
        shout_max = SHOUT_MAX;
        void'($value$plusargs("vcmsh=%f", vcmsh));
        void'($value$plusargs("vrh=%f", vrh));
        void'($value$plusargs("sh_gain=%f", sh_gain));
        void'($value$plusargs("sh_offset=%f", sh_offset));
        void'($value$plusargs("shout_min=%f", shout_min));
        void'($value$plusargs("shout_max=%f", shout_max));

        // The S/H comes up in hold with no charge on Csh, as if it had
        // sampled VRH, so the first held level is VCMSH.
        top     = vrh;
        sampled = vrh;
        shout   = vcmsh;
    end

    // The charge is frozen as SHB opens. SHH then ties the input plate to
    // VRH, and the bottom plate moves by the charge share of Csh and Cb.
    always @(sht, shb, shh, in) begin
        if (sht && !shh)
            top = in;
        if (shb) begin
            sampled = top;
            shout   = vcmsh;
        end else if (shh) begin
            level = vcmsh + (vrh - sampled) * sh_gain + sh_offset;
            if (level > shout_max)
                level = shout_max;
            if (level < shout_min)
                level = shout_min;
            shout = level;
        end
    end

endmodule

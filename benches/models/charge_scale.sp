* ----------------------------------------------------------------------------
* charge_scale.sp - bench charges for the pixel's added FD capacitance
* ----------------------------------------------------------------------------

* The bench charges are written for FD's own capacitance. The 1 x 1 um MIM
* on FD takes most of the charge per volt, so every photodiode charge grows
* by (C_FD + C_added)/C_FD, with C_added from the kit's MIM parameters at
* the corner. C_FD is FD without the MIM, 1.40 fF at typical, from the
* reset_step full-scale signal with and without the MIM.
.param fd_own=1.40f fd_mim_side=1.0
.param qscale={(fd_own + sw_cap_mim_ca*(fd_mim_side + sw_cap_mim_dw*1e6)*(fd_mim_side + sw_cap_mim_dw*1e6))/fd_own}
.csparam qscale={qscale}

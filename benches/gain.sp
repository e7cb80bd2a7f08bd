gain - chain gain, floating diffusion to pixel output
* ----------------------------------------------------------------------------
* gain.sp - chain gain, floating diffusion to pixel output
* ----------------------------------------------------------------------------

* Pixel 00 stays dark and pixel 10, on the same column, gets a charge that
* moves FD by about 100 mV. FD volts are read at the ends of the two samples.

.param q00=0 q01=0 q10=0.15f q11=0 drst=0 rip=0 rphase=0 t_again=1 t_pdr=1
.include $ROOT/benches/models/pixel_phase.sp

.control
tran 5n $&t_stop

meas tran fd_rst_dark  find v(xtile.x00.fd) at=$&t_fdr
meas tran fd_sig_dark  find v(xtile.x00.fd) at=$&t_sig
meas tran fd_rst_lit   find v(xtile.x10.fd) at=$&t_fdr
meas tran fd_sig_lit   find v(xtile.x10.fd) at=$&t_sig
meas tran out_dark     find v(col0) at=$&t_row0
meas tran out_lit      find v(col0) at=$&t_row1
meas tran vref_level   find v(vref0) at=$&t_row0
.endc
.end

* divider with one noiseless resistor
* ----------------------------------------------------------------------------
* noise_divider.sp - generator of the noise_divider.raw test case
* ----------------------------------------------------------------------------

V1  in  0   dc 0 ac 1
R1  in  out 1k noisy=0
R2  out 0   1k

.option noiseresults
.control
set num_threads=1
set filetype=ascii
noise v(out) V1 dec 1 1k 100k 1
setplot noise1
write noise_divider.raw all
.endc
.end

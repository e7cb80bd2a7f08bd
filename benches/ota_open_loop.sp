ota_open_loop - OTA open-loop gain and unity-gain frequency into the amplify-phase load
* ----------------------------------------------------------------------------
* ota_open_loop.sp - OTA open-loop gain into the amplifier's load
* ----------------------------------------------------------------------------

.param vcm_level = 1.25
.param out_level = 0.80

* ---------------------------------------------------------------- supply and bias
Vdda    vdda      0         {vdd}
Ibias   vdda      ibias     5u

* ---------------------------------------------------------------- inputs
Vinp    inp       0         dc {vcm_level} ac 1

* DC servo for the operating point only. The 1 F capacitor holds INN at AC
* ground far below 1 Hz, and the offset source sets OUT near mid-range.
Vshift  servo     out       {vcm_level-out_level}
Rservo  servo     inn       1g        noisy=0
Cservo  inn       0         1

* ---------------------------------------------------------------- amplify-phase load
* Csh, Cf in series with the four Cs units and the OTA input, and the S/H
* switch with the routing between the two blocks. Rcfb only gives the
* floating node between Cf and Cs a DC level.
Csh     out       0         1p
Cf      out       cfb       250f
Cs      cfb       0         1.05p
Rcfb    cfb       0         1g        noisy=0
Cwire   out       0         100f

Xdut    inp inn out ibias vdda 0 ota

.control
set num_threads=1
save v(out)
op
let out_v = v(out)
echo "out_v = $&out_v"
ac dec 40 0.1 1g

let gain_db   = db(v(out))
let phase_deg = 180/pi*cph(v(out))
meas ac gain_low  find gain_db at=0.1
meas ac f_unity   when gain_db=0 fall=1
meas ac ph_unity  find phase_deg at=f_unity

let dc_gain_db       = gain_low
let ugf_mhz          = f_unity / 1e6
let phase_margin_deg = 180 + ph_unity

echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end

startup: power-up in high gain, a small 1.6 GHz tone, then the mode pin falls
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.param iref=20u

* supply ramp; mode follows the supply, then falls at 1.2 us
vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd ibias {iref}
vmode mode 0 pwl(0 0 100n {vdd} 1.2u {vdd} 1.21u 0)
vbody vpw pw 0

* -45 dBm tone from 0.5 us, once the bias has settled
vsrc src 0 dc 0 sin(0 3.557m 1.6e9 0.5u)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout mode ibias vpw pw vdd 0 0 0 lna

.control
set num_threads=1
save v(rfout) v(src) v(vpw)
tran 20p 2.4u 0 20p

* windows of exactly 320 tone periods; the low-power one starts 1 us after the mode pin falls,
* when the stage currents have settled at every corner
meas tran out_high rms v(rfout) from=1u to=1.2u
meas tran src_high rms v(src) from=1u to=1.2u
meas tran out_low rms v(rfout) from=2.2u to=2.4u
meas tran src_low rms v(src) from=2.2u to=2.4u
meas tran vpw_high avg v(vpw) from=1u to=1.2u
meas tran vpw_low avg v(vpw) from=2.2u to=2.4u

let gain_high_db = db(2*out_high/src_high)
let gain_low_db = db(2*out_low/src_low)
print gain_high_db gain_low_db
echo "vpw_v = $&vpw_high"
echo "vpw_v = $&vpw_low"
.endc
.end

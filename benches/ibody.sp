ibody: total body junction current into the forward-biased p-wells
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.param iref=20u

* supply ramp, high gain until 1 us, then low power
vdd vdd 0 pwl(0 0 50n {vdd})
iref vdd ibias {iref}
vmode mode 0 pwl(0 0 50n {vdd} 1u {vdd} 1.01u 0)

* every p-well current passes this source
vbody vpw pw 0

* quiet 50 ohm ports
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout mode ibias vpw pw vdd 0 0 0 lna

.control
set num_threads=1
tran 1n 2u
meas tran i_high avg i(vbody) from=0.8u to=1u
meas tran i_low avg i(vbody) from=1.8u to=2u
meas tran vpw_high avg v(vpw) from=0.8u to=1u
meas tran vpw_low avg v(vpw) from=1.8u to=2u
let i_high_ua = i_high*1e6
let i_low_ua = i_low*1e6
let i_body_ua = i_high_ua
if i_low_ua > i_high_ua
  let i_body_ua = i_low_ua
end
print i_high_ua i_low_ua i_body_ua
.endc
.end

power: supply power in both modes, reference current included
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.param iref=20u

* supply ramp, high gain until 1 us, then low power
vdd vdd 0 pwl(0 0 50n {vdd})
iref vdd ibias {iref}
vmode mode 0 pwl(0 0 50n {vdd} 1u {vdd} 1.01u 0)
vbody vpw pw 0

* quiet 50 ohm ports
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout mode ibias vpw pw vdd 0 0 0 lna

.control
set num_threads=1
tran 1n 2u
meas tran i_high avg i(vdd) from=0.8u to=1u
meas tran i_low avg i(vdd) from=1.8u to=2u
meas tran v_supply avg v(vdd) from=0.8u to=2u
let p_high_mw = -i_high*v_supply*1e3
let p_low_mw = -i_low*v_supply*1e3
print p_high_mw p_low_mw
.endc
.end

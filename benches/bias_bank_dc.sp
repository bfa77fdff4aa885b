* bias_bank block bench: leg currents into the stage replicas, high gain then low power
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias_bank.spice
.include cells/bbgen.spice
.param vdd=1.0
.param iref=20u

* supply ramp and mode
vdd vdd 0 pwl(0 0 100n {vdd})
vmode mode 0 pwl(0 0 100n {vdd} 2u {vdd} 2.002u 0)
iref vdd ibias {iref}

xbank ibias mode i1 i2 i3 i_bb vdd 0 bias_bank

* the stages and bbgen as loads
.include cells/cg_stage.spice
.include cells/cs_stage2.spice
.include cells/cs_stage3.spice
.include benches/bank_loads.spice

.control
set num_threads=1
option method=gear
save i(vsense1) i(vsense2) i(vsense3) i(vsense_bb) i(vdd) v(vdd) v(replica1)
tran 2n 4u 0 2n

* high gain at 1.9 us, low power at 3.9 us
meas tran i1h find i(vsense1) at=1.9u
meas tran i2h find i(vsense2) at=1.9u
meas tran i3h find i(vsense3) at=1.9u
meas tran ibbh find i(vsense_bb) at=1.9u
meas tran supplyh find i(vdd) at=1.9u
meas tran v1h find v(replica1) at=1.9u
meas tran vddh find v(vdd) at=1.9u
meas tran i1l find i(vsense1) at=3.9u
meas tran i2l find i(vsense2) at=3.9u
meas tran i3l find i(vsense3) at=3.9u
meas tran ibbl find i(vsense_bb) at=3.9u
meas tran supplyl find i(vdd) at=3.9u

* start-up: 0.3 us after the ramp against the final value
meas tran i1s find i(vsense1) at=0.4u
meas tran i3s find i(vsense3) at=0.4u

let i1_high_ua = i1h * 1e6
let i2_high_ua = i2h * 1e6
let i3_high_ua = i3h * 1e6
let i_bb_high_ua = ibbh * 1e6
let bank_high_ua = -supplyh * 1e6 - i1_high_ua - i2_high_ua - i3_high_ua - i_bb_high_ua
let i1_low_ua = i1l * 1e6
let i2_low_ua = i2l * 1e6
let i3_low_ua = i3l * 1e6
let i_bb_low_ua = ibbl * 1e6
let bank_low_ua = -supplyl * 1e6 - i1_low_ua - i2_low_ua - i3_low_ua - i_bb_low_ua
let leg1_headroom_mv = (vddh - v1h) * 1e3
let startup_error_pct = 100 * max(abs(i1s / i1h - 1), abs(i3s / i3h - 1))
print i1_high_ua i2_high_ua i3_high_ua i_bb_high_ua bank_high_ua
print i1_low_ua i2_low_ua i3_low_ua i_bb_low_ua bank_low_ua
print leg1_headroom_mv startup_error_pct
.endc
.end

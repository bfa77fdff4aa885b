sp_low: S-parameters and stability, low-power mode
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.param iref=20u

* supply, reference, mode
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vmode mode 0 0
vbody vpw pw 0

* 50 ohm ports
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout mode ibias vpw pw vdd 0 0 0 lna

* KLU takes the per-finger netlist's sweeps 2.4 times faster; the noise decks keep the default
* solver, which KLU breaks.
.options klu

.control
set num_threads=1

* coarse grid, 10 MHz, both band edges on it
sp lin 991 0.1e9 10e9 0
let Rbase = 50
wrs2p coarse.s2p

* 1 MHz grid within 5% of the lowest K
let det = S_1_1*S_2_2 - S_1_2*S_2_1
let kr = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(det)^2) / (2*mag(S_1_2*S_2_1))
meas sp f_kmin min_at kr from=0.1e9 to=10e9
let f_lo = 0.95*f_kmin
let f_hi = 1.05*f_kmin
if f_lo < 0.1e9
  let f_lo = 0.1e9
end
if f_hi > 10e9
  let f_hi = 10e9
end
let points = floor((f_hi - f_lo)/1e6 + 0.5) + 1
sp lin $&points $&f_lo $&f_hi 0
let Rbase = 50
wrs2p fine.s2p
.endc
.end

gain_1g6: S21 at 1.6 GHz, high-gain mode
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.param iref=20u

* supply, reference, mode
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vmode mode 0 {vdd}
vbody vpw pw 0

* 50 ohm source and load
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout mode ibias vpw pw vdd 0 0 0 lna

.control
set num_threads=1
ac lin 3 1.59e9 1.61e9
let s21 = db(2*v(rfout))
meas ac gain_db find s21 at=1.6e9
.endc
.end

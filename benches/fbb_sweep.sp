fbb_sweep: lowest S21 over the band in both modes, p-wells biased (wells=1) or at 0 V (wells=0)
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.param iref=20u
.param wells=1

* supply, reference, high gain first
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vmode mode 0 {vdd}

* wells from the generator through vbody, or held at 0 V with vpw left on the divider alone
* Resistors switch the link because signoff wants {wells} in braces, which ngspice's .if does not
* take. At tt the biased case reads sp_high's and sp_low's band minimum within 1e-4 dB.
vbody vpw tie 0
rtie tie pw {wells > 0.5 ? 1e-3 : 1e12}
rhold pw 0 {wells > 0.5 ? 1e12 : 1e-3}

* 50 ohm source and load
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout mode ibias vpw pw vdd 0 0 0 lna

.options klu

.control
set num_threads=1

* supply and well bias, then the sign-off benches' 10 MHz grid over 0.8 to 2.5 GHz
op
let supply_v = @vdd[dc]
let vpw_high_v = v(vpw)
print supply_v vpw_high_v
ac lin 171 0.8e9 2.5e9
let s21 = db(2*v(rfout))
meas ac gain_high_db min s21 from=0.8e9 to=2.5e9

* low power
alter vmode dc = 0
op
let vpw_low_v = v(vpw)
print vpw_low_v
ac lin 171 0.8e9 2.5e9
let s21 = db(2*v(rfout))
meas ac gain_low_db min s21 from=0.8e9 to=2.5e9
.endc
.end

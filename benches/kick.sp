kick: a 1 mA, 100 ps current kick into rfin of the packaged LNA, high-gain mode
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.include benches/package.spice

* package, at the lowest K of the package range (ss_0v9_0c, 1 nH grounds, 2 nH supply)
.param lvdd=2n lgnd=1n
.param lvssin={lgnd} lvss2={lgnd} lvss={lgnd}
.param iref=20u

* supply, reference, mode
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vmode mode 0 {vdd}
vbody vpw pw 0

* 50 ohm ports and the kick, once the bias has settled
rsrc rfin 0 50
rload rfout 0 50
ikick 0 rfin pulse(0 1m 1u 20p 20p 100p 1)

xdut rfin rfout mode ibias vpw pw vdd 0 package_bond lvdd={lvdd} lvssin={lvssin} lvss2={lvss2}
+ lvss={lvss}

.control
set num_threads=1
save v(rfout)
tran 10p 1.2u 0.9u 10p

* peak to peak of the ring just after the kick and 150 ns later
meas tran before pp v(rfout) from=0.95u to=0.999u
meas tran early pp v(rfout) from=1.0u to=1.02u
meas tran late pp v(rfout) from=1.15u to=1.17u
let early_mv = early*1e3
let late_mv = late*1e3
let before_mv = before*1e3
let decay_db = db(late/early)
print before_mv early_mv late_mv decay_db
.endc
.end

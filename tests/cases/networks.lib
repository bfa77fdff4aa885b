* Known two-ports for the rfmeas tests

* Matched pi attenuator of loss_db between z0 ports. With k = 10^(loss_db/20)
* the shunt arms are z0 (k+1)/(k-1) and the series arm is z0 (k^2-1)/(2k).
* ngspice 45 gives a resistor with an instance temp=T the noise of T plus TNOM
* (317 K for temp=16.85), so a temperature offset is set with dtemp instead.
.subckt pi_pad a b params: loss_db=6 z0=50 dtemp=0
.param k={10**(loss_db/20)}
.param rshunt={z0*(k+1)/(k-1)}
.param rseries={z0*(k*k-1)/(2*k)}
r1 a 0 {rshunt} dtemp={dtemp}
r2 a b {rseries} dtemp={dtemp}
r3 b 0 {rshunt} dtemp={dtemp}
.ends

* Unequal T-pad, so S11 and S22 differ
.subckt tee_pad a b
r1 a mid 20
r2 mid b 75
r3 mid 0 100
.ends

* Unilateral amplifier, 75 ohm in, 0.1 S pulling current out of b, 100 ohm out
.subckt vccs_amp a b
rin a 0 75
g1 b 0 a 0 0.1
rout b 0 100
.ends

noise_pkg: noise figure in the package against a 50 ohm source at 290 K, supply on a bond wire, high-gain mode
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.include benches/package.spice

* package
* every ground pad on lgnd unless its own bond is set
.param lvdd=1n lgnd=0.5n
.param lvssin={lgnd} lvss2={lgnd} lvss={lgnd}
.param iref=20u

* supply, reference, mode
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vmode mode 0 {vdd}
vbody vpw pw 0

* source and load; the load's own noise belongs to the next stage
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50 noisy=0

xdut rfin rfout mode ibias vpw pw vdd 0 package_bond lvdd={lvdd} lvssin={lvssin} lvss2={lvss2}
+ lvss={lvss}

.control
set num_threads=1

* hold the source resistor at 290 K whatever the corner
op
let t_circuit = @rsrc[temp]
let t_offset = 16.85 - t_circuit
alter @rsrc[dtemp] = t_offset

noise v(rfout) vsrc lin 171 0.8e9 2.5e9 1
setplot noise1
wrdata noise.dat inoise_spectrum
setplot noise2
print all > contributions.txt
.endc
.end

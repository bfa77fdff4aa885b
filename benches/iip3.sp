iip3: two tones at 1.59 and 1.61 GHz, high-gain mode, two input levels
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.param iref=20u

* supply, reference, mode
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vmode mode 0 {vdd}
vbody vpw pw 0

* two tones in series behind 50 ohm; amplitudes are set per level below
vtone1 src mid dc 0 sin(0 1m 1.59e9)
vtone2 mid 0 dc 0 sin(0 1m 1.61e9)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout mode ibias vpw pw vdd 0 0 0 lna

.control
set num_threads=1
save v(rfout)

* available power per tone P gives an EMF amplitude of sqrt(8 R P)
foreach level -55 -45
  let amplitude = sqrt(8*50*1e-3*10^($level/10))
  alter @vtone1[sin] = [ 0 $&amplitude 1.59e9 ]
  alter @vtone2[sin] = [ 0 $&amplitude 1.61e9 ]

  * the bias starts from its operating point; the 100 ns window is one period of the 10 MHz grid
  tran 5p 200n 100n 5p
  linearize v(rfout)
  wrdata tone_$level v(rfout)
end
.endc
.end

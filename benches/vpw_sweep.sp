vpw_sweep: body junction current against a forced p-well bias, generator disconnected
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.param iref=20u

* supply, reference, high gain
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vmode mode 0 {vdd}

* the wells are forced; vpw is left to the generator and measured apart
vforce pw 0 0

rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout mode ibias vpw pw vdd 0 0 0 lna

.control
set num_threads=1
foreach millivolts 150 200 250 300 350 400 450
  let level = $millivolts/1000
  alter vforce dc = $&level
  op
  let i_wells_ua = -i(vforce)*1e6
  echo "i_wells_ua_at_mv_$millivolts = $&i_wells_ua"
end
.endc
.end

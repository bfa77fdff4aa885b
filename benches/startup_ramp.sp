startup_ramp: 10 us supply ramp in each mode, settled bias against the operating point, 1.6 GHz gain
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.param iref=20u

* An op takes the dc values but a transient starts from each pwl at 0, so the tone runs below
* hold the pwl sources at their final levels.

* 10 us supply ramp; mode follows the supply in high gain and stays at 0 in low power
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref vdd ibias {iref}
emode mode 0 vdd 0 1
vbody vpw pw 0

* -45 dBm tone, switched on for the last run of each mode
vsrc src 0 dc 0 sin(0 0 1.6e9)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout mode ibias vpw pw vdd 0 0 0 lna

.control
set num_threads=1
save i(vdd) v(vpw) v(xdut.xcore.i1) v(xdut.xcore.i2) v(xdut.xcore.i3) v(rfout) v(src)
let vdd_level = @vdd[dc]

foreach mode_level 1 0
  alter @emode[gain] = $mode_level
  set mode_name = low
  if $mode_level = 1
    set mode_name = high
  end

  * settled bias from the operating point
  op
  let supply_now = i(vdd)
  let vpw_now = v(vpw)
  let replica1_now = v(xdut.xcore.i1)
  let replica2_now = v(xdut.xcore.i2)
  let replica3_now = v(xdut.xcore.i3)
  set supply_op = "$&supply_now"
  set vpw_op = "$&vpw_now"
  set replica1_op = "$&replica1_now"
  set replica2_op = "$&replica2_now"
  set replica3_op = "$&replica3_now"

  * power-up over the ramp, coarse step; 4 us to settle after it
  alter @vdd[pwl] = [ 0 0 10u $&vdd_level ]
  alter @vsrc[sin] = [ 0 0 1.6e9 ]
  tran 10n 14u 0 10n
  * A failed meas keeps the old value, so every figure starts at 1e99 and is checked after.
  foreach figure supply_end vpw_end replica1_end replica2_end replica3_end
    let $figure = 1e99
  end
  meas tran supply_end avg i(vdd) from=13.8u to=14u
  meas tran vpw_end avg v(vpw) from=13.8u to=14u
  meas tran replica1_end avg v(xdut.xcore.i1) from=13.8u to=14u
  meas tran replica2_end avg v(xdut.xcore.i2) from=13.8u to=14u
  meas tran replica3_end avg v(xdut.xcore.i3) from=13.8u to=14u
  foreach figure supply_end vpw_end replica1_end replica2_end replica3_end
    if abs($figure) > 1e98
      echo "$figure: measure failed"
      quit 1
    end
  end

  * worst departure of the transient's end from the operating point
  let errors = vector(5)
  let errors[0] = abs(supply_end / $supply_op - 1)
  let errors[1] = abs(vpw_end / $vpw_op - 1)
  let errors[2] = abs(replica1_end / $replica1_op - 1)
  let errors[3] = abs(replica2_end / $replica2_op - 1)
  let errors[4] = abs(replica3_end / $replica3_op - 1)
  let settle_pct = 100 * vecmax(errors)
  let supply_ma = -supply_end * 1e3
  echo "settle_pct = $&settle_pct"
  echo "supply_{$mode_name}_ma = $&supply_ma"
  echo "vpw_v = $&vpw_end"

  * tone from the operating point, supply held; windows of exactly 160 tone periods
  alter @vdd[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
  alter @vsrc[sin] = [ 0 3.557m 1.6e9 ]
  tran 20p 200n 0 20p
  foreach figure out_rms src_rms
    let $figure = 1e99
  end
  meas tran out_rms rms v(rfout) from=100n to=200n
  meas tran src_rms rms v(src) from=100n to=200n
  foreach figure out_rms src_rms
    if $figure > 1e98
      echo "$figure: measure failed"
      quit 1
    end
  end
  let gain_db = db(2 * out_rms / src_rms)
  echo "gain_{$mode_name}_db = $&gain_db"
end
.endc
.end

bias_ratio: each RF device's current against N times its replica's, both modes, three input terminations
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.param iref=20u

* supply, reference, mode
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vmode mode 0 {vdd}
vbody vpw pw 0

* input termination: open, 50 ohm or shorted, set below
rterm rfin 0 1e12
rload rfout 0 50

xdut rfin rfout mode ibias vpw pw vdd 0 0 0 lna

.control
set num_threads=1
let worst = 0

foreach mode_level 1 0
  let vmode_value = $mode_level * @vdd[dc]
  alter vmode dc = $&vmode_value
  foreach termination 1e12 50 1m
    alter rterm = $termination
    op

    * replicas are 1/20 of their RF device
    let ratio_1 = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[id] / (20*@m.xdut.xcore.xcg.xmr.msky130_fd_pr__nfet_01v8[id])
    let ratio_2 = @m.xdut.xcore.xcs1.xm1.msky130_fd_pr__nfet_01v8[id] / (20*@m.xdut.xcore.xcs1.xmr.msky130_fd_pr__nfet_01v8[id])
    let ratio_3 = @m.xdut.xcore.xcs2.xm1.msky130_fd_pr__nfet_01v8[id] / (20*@m.xdut.xcore.xcs2.xmr.msky130_fd_pr__nfet_01v8[id])
    echo "ratio mode=$mode_level rfin=$termination: $&ratio_1 $&ratio_2 $&ratio_3"
    let errors = 100*abs(vector(3))
    let errors[0] = 100*abs(ratio_1 - 1)
    let errors[1] = 100*abs(ratio_2 - 1)
    let errors[2] = 100*abs(ratio_3 - 1)
    let this_worst = vecmax(errors)
    if this_worst > worst
      let worst = this_worst
    end
  end
end
let ratio_error_pct = worst
print ratio_error_pct
.endc
.end

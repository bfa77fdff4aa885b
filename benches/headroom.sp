headroom: smallest VDS - VDSAT of the RF devices and of the bias devices, both modes
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna.spice
.param iref=20u

* supply, reference, mode
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vmode mode 0 {vdd}
vbody vpw pw 0

* 50 ohm ports
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout mode ibias vpw pw vdd 0 0 0 lna

.control
set num_threads=1

* RF devices and cascodes, then the bias legs and the reference loop
* The kit's pfets report vds and vdsat as magnitudes.
op
let rf = vector(5)
let rf[0] = 1e3 * (@m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let rf[1] = 1e3 * (@m.xdut.xcore.xcs1.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcs1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let rf[2] = 1e3 * (@m.xdut.xcore.xcs1.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xcs1.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let rf[3] = 1e3 * (@m.xdut.xcore.xcs2.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcs2.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let rf[4] = 1e3 * (@m.xdut.xcore.xcs2.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xcs2.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let bias = vector(12)
let bias[0] = 1e3 * (@m.xdut.xcore.xbank.xmi1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmi1.msky130_fd_pr__pfet_01v8[vdsat])
let bias[1] = 1e3 * (@m.xdut.xcore.xbank.xmi2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmi2.msky130_fd_pr__pfet_01v8[vdsat])
let bias[2] = 1e3 * (@m.xdut.xcore.xbank.xmi3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmi3.msky130_fd_pr__pfet_01v8[vdsat])
let bias[3] = 1e3 * (@m.xdut.xcore.xbank.xmi_bb.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmi_bb.msky130_fd_pr__pfet_01v8[vdsat])
let bias[4] = 1e3 * (@m.xdut.xcore.xbank.xmref.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmref.msky130_fd_pr__pfet_01v8[vdsat])
let bias[5] = 1e3 * (@m.xdut.xcore.xbank.xmload.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmload.msky130_fd_pr__pfet_01v8[vdsat])
let bias[6] = 1e3 * (@m.xdut.xcore.xbank.xmi1_mode.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmi1_mode.msky130_fd_pr__pfet_01v8[vdsat])
let bias[7] = 1e3 * (@m.xdut.xcore.xbank.xmi2_mode.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmi2_mode.msky130_fd_pr__pfet_01v8[vdsat])
let bias[8] = 1e3 * (@m.xdut.xcore.xbank.xmi3_mode.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmi3_mode.msky130_fd_pr__pfet_01v8[vdsat])
let bias[9] = 1e3 * (@m.xdut.xcore.xbank.xmcompare.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbank.xmcompare.msky130_fd_pr__nfet_01v8[vdsat])
let bias[10] = 1e3 * (@m.xdut.xcore.xbank.xmsense.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbank.xmsense.msky130_fd_pr__nfet_01v8[vdsat])
let bias[11] = 1e3 * (@m.xdut.xcore.xbank.xmgain.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbank.xmgain.msky130_fd_pr__nfet_01v8[vdsat])
echo "high: xcg.xm1 xcs1.xm1 xcs1.xm1c xcs2.xm1 xcs2.xm1c"
print rf
echo "high: xmi1 xmi2 xmi3 xmi_bb xmref xmload xmi1_mode xmi2_mode xmi3_mode xmcompare xmsense xmgain"
print bias
let rf_high_mv = vecmin(rf)
let bias_high_mv = vecmin(bias)
print rf_high_mv bias_high_mv

* low power, mode legs off with their gates at vdd
alter vmode dc = 0
op
let rf = vector(5)
let rf[0] = 1e3 * (@m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let rf[1] = 1e3 * (@m.xdut.xcore.xcs1.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcs1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let rf[2] = 1e3 * (@m.xdut.xcore.xcs1.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xcs1.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let rf[3] = 1e3 * (@m.xdut.xcore.xcs2.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcs2.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let rf[4] = 1e3 * (@m.xdut.xcore.xcs2.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xcs2.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let bias = vector(9)
let bias[0] = 1e3 * (@m.xdut.xcore.xbank.xmi1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmi1.msky130_fd_pr__pfet_01v8[vdsat])
let bias[1] = 1e3 * (@m.xdut.xcore.xbank.xmi2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmi2.msky130_fd_pr__pfet_01v8[vdsat])
let bias[2] = 1e3 * (@m.xdut.xcore.xbank.xmi3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmi3.msky130_fd_pr__pfet_01v8[vdsat])
let bias[3] = 1e3 * (@m.xdut.xcore.xbank.xmi_bb.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmi_bb.msky130_fd_pr__pfet_01v8[vdsat])
let bias[4] = 1e3 * (@m.xdut.xcore.xbank.xmref.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmref.msky130_fd_pr__pfet_01v8[vdsat])
let bias[5] = 1e3 * (@m.xdut.xcore.xbank.xmload.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbank.xmload.msky130_fd_pr__pfet_01v8[vdsat])
let bias[6] = 1e3 * (@m.xdut.xcore.xbank.xmcompare.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbank.xmcompare.msky130_fd_pr__nfet_01v8[vdsat])
let bias[7] = 1e3 * (@m.xdut.xcore.xbank.xmsense.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbank.xmsense.msky130_fd_pr__nfet_01v8[vdsat])
let bias[8] = 1e3 * (@m.xdut.xcore.xbank.xmgain.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbank.xmgain.msky130_fd_pr__nfet_01v8[vdsat])
echo "low: xcg.xm1 xcs1.xm1 xcs1.xm1c xcs2.xm1 xcs2.xm1c"
print rf
echo "low: xmi1 xmi2 xmi3 xmi_bb xmref xmload xmcompare xmsense xmgain"
print bias
let rf_low_mv = vecmin(rf)
let bias_low_mv = vecmin(bias)
print rf_low_mv bias_low_mv

.endc
.end

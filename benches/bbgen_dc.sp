* bbgen block bench: well bias, body and clamp current with the RF wells as load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bbgen.spice
.param vdd=1.0

* supplies: the generator's own, and the RF drains
vgen vdd_gen 0 pwl(0 0 100n {vdd})
vrf vdd_rf 0 pwl(0 0 100n {vdd})
iib vdd_gen ib 40u

xgen ib vpw pw vdd_gen 0 bbgen
vbody vpw pw 0

* RF wells: M1 (source 60 mV up), M2, M3, gates at 0.7 V
vrfgate rfgate 0 0.7
vsource1 s1 0 0.06
xm1 vdd_rf rfgate s1 pw sky130_fd_pr__nfet_01v8 L=0.18 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xm2 vdd_rf rfgate 0 pw sky130_fd_pr__nfet_01v8 L=0.18 W=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
xm3 vdd_rf rfgate 0 pw sky130_fd_pr__nfet_01v8 L=0.18 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* their replicas at the high-gain currents
ireplica1 vdd_rf replica1 130u
ireplica2 vdd_rf replica2 75u
ireplica3 vdd_rf replica3 125u
xreplica1 replica1 replica1 s1 pw sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica2 replica2 replica2 0 pw sky130_fd_pr__nfet_01v8 L=0.18 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xreplica3 replica3 replica3 0 pw sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.control
set num_threads=1
option method=gear
save v(vpw) i(vbody) i(vgen) v(ib) @m.xgen.xmclamp.msky130_fd_pr__nfet_01v8[ibs] @m.xgen.xmclamp.msky130_fd_pr__nfet_01v8[ibd]
tran 2n 2u 0 2n
meas tran vpw_end find v(vpw) at=1.9u
meas tran ibody_end find i(vbody) at=1.9u
meas tran igen_end find i(vgen) at=1.9u
meas tran iclamp_source find @m.xgen.xmclamp.msky130_fd_pr__nfet_01v8[ibs] at=1.9u
meas tran iclamp_drain find @m.xgen.xmclamp.msky130_fd_pr__nfet_01v8[ibd] at=1.9u
meas tran vib_end find v(ib) at=1.9u
meas tran vpw_start find v(vpw) at=0.6u

let vpw_v = vpw_end
let i_body_na = ibody_end * 1e9
let i_clamp_na = (iclamp_source + iclamp_drain) * 1e9
let supply_ua = -igen_end * 1e6
let vgs_replica_v = vib_end
let startup_error_mv = abs(vpw_start - vpw_end) * 1e3
print vpw_v i_body_na i_clamp_na supply_ua vgs_replica_v startup_error_mv
.endc
.end

* nailbias-lna core: three stages, bias bank, body-bias generator, coupling and bypass
.subckt lna_core rfin s1 d1 lg_a lg_b d2 lb_a lb_b d3 rfout mode ibias vpw pw vdd vss

* input dc block, 7.5 pF
xcin rfin s1 sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1

* common-gate stage into L1 (35 nH) through 40 ohm
xcg s1 dm1 pw vss i1 cg_stage
* The series resistor drops M1's drain by 0.1 V towards its replica's VGS, so the mirror ratio
* holds against DIBL; it is kept small because the common-gate load sets much of the noise.
xr1 dm1 d1 vss sky130_fd_pr__res_high_po w=20 l=1.16
* 0.25 pF puts the d1 resonance near 1.1 GHz, where the load noise was worst
xcp1 dm1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* interstage 1, 5 pF in series with Lg into M2's gate
xc1 dm1 lg_a sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
* M2 40 x 4 um: 1.5 mA at 9.4 uA/um, gm/ID 14.4, fT 15 GHz (tt, VDS 0.8, VBS 0.25);
* replica 2 x 4 um at 75 uA sits at VGS 0.725 V
xcs1 lg_b dm2 pw vss i2 cs_stage wf=4 nrf=40 nrep=2
* 1.5 mA x 150 ohm
xr2 dm2 d2 vss sky130_fd_pr__res_high_po w=10 l=3.32
* 0.3 pF keeps M2's load capacitive above 3 GHz. With L2 alone the load stays inductive there,
* and Cgd then gives M2's gate a negative resistance that made K negative near 3.6 GHz (ff_1v1_0c).
xcp2 dm2 vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* interstage 2, 3.24 pF in series with Lb into M3's gate
xc2 dm2 lb_a sky130_fd_pr__cap_mim_m3_1 w=40.1 l=40.1
* M3 40 x 5 um: 2.5 mA at 12.5 uA/um, gm/ID 13.3, fT 18.5 GHz (tt, VDS 0.9, VBS 0.25);
* replica 2 x 5 um at 125 uA sits at VGS 0.745 V
xcs2 lb_b dm3 pw vss i3 cs_stage wf=5 nrf=40 nrep=2
* 2.5 mA x 80 ohm
xr3 dm3 d3 vss sky130_fd_pr__res_high_po w=20 l=3.62

* output dc block, 8 pF
xcout dm3 rfout sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1

* bias
xbank ibias mode i1 i2 i3 ibb vdd vss bias_bank
xbbg ibb vpw pw vdd vss bbgen

* supply bypass, 10 pF
xcdd vdd vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* estimated wire loads until the core is drawn
cws1 s1 vss 30f
cwm1 dm1 vss 30f
cwm2 dm2 vss 30f
cwm3 dm3 vss 30f
cwg2 lg_b vss 15f
cwg3 lb_b vss 15f
cwi1 i1 vss 10f
cwi2 i2 vss 10f
cwi3 i3 vss 10f
cwpw pw vss 20f
.ends lna_core

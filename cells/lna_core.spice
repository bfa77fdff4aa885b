* nailbias-lna core
.subckt lna_core rfin s1 d1 vd1 lg_a lg_b d2 vd2 lb_a lb_b d3 vd3 rfout mode ibias vpw pw vdd vss vssin vss2
xcin rfin s1 sky130_fd_pr__cap_mim_m3_1 w=77.46 l=77.46
xcg s1 dm1 pw vssin i1 vss cg_stage
xr1 dm1 d1 vss sky130_fd_pr__res_high_po w=20 l=2.01
xcp1 dm1 vssin sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc1 dm1 lg_a sky130_fd_pr__cap_mim_m3_1 w=36.83 l=36.83
xcs1 lg_b dm2 pw vdd vss2 i2 vss cs_stage2
xr2 dm2 d2 vss sky130_fd_pr__res_high_po w=10 l=7.44
xcp2 dm2 vss2 sky130_fd_pr__cap_mim_m3_1 w=14.08 l=14.08
xrq2 dm2 vd2 vss sky130_fd_pr__res_high_po w=2 l=40.78
xc2 dm2 lb_a sky130_fd_pr__cap_mim_m3_1 w=36.26 l=36.26
xcs2 lb_b dm3 pw vdd vss i3 vss cs_stage3
xr3 dm3 d3 vss sky130_fd_pr__res_high_po w=20 l=0.55
xcout dm3 rfout sky130_fd_pr__cap_mim_m3_1 w=77.46 l=77.46
xbank ibias mode i1 i2 i3 ibb vdd vss bias_bank
xbbg ibb vpw pw vdd vss bbgen
xcdd vdd vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xrf1 vdd vd1 vss sky130_fd_pr__res_high_po w=20 l=0.89
xcf1 vd1 vssin sky130_fd_pr__cap_mim_m3_1 w=43.28 l=43.28
xrf2 vdd vd2 vss sky130_fd_pr__res_high_po w=20 l=0.6
xcf2 vd2 vss2 sky130_fd_pr__cap_mim_m3_1 w=74.48 l=74.48
xrf3 vdd vd3 vss sky130_fd_pr__res_high_po w=20 l=4.85
xcf3 vd3 vss sky130_fd_pr__cap_mim_m3_1 w=72.25 l=72.25
.ends lna_core

* common-gate input stage
.subckt cg_stage s d pw vss ib sub
xm1 d g s well sky130_fd_pr__nfet_01v8 L=0.18 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xmr ib ib s well sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrb ib g sub sky130_fd_pr__res_high_po w=0.35 l=9.8
xcb g vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xrw pw well sub sky130_fd_pr__res_high_po w=0.35 l=1.2
xcw well vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends cg_stage

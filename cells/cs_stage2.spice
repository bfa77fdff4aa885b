* common-source gain stage M2, cascoded
.subckt cs_stage2 g d pw vdd vss ib sub
xm1 x g vss well sky130_fd_pr__nfet_01v8 L=0.18 W=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
xm1c d vc x well sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
xmr xr ib vss well sky130_fd_pr__nfet_01v8 L=0.18 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmrc ib vc xr well sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcb ib vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrb ib g sub sky130_fd_pr__res_high_po w=0.35 l=20
xrc vdd vc sub sky130_fd_pr__res_high_po w=0.35 l=9.8
xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrw pw well sub sky130_fd_pr__res_high_po w=0.35 l=1.2
xcw well vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends cs_stage2

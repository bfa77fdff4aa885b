* common-source gain stage M3, cascoded
.subckt cs_stage3 g d pw vdd vss ib sub
xm1 x g vss well sky130_fd_pr__nfet_01v8 L=0.18 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xm1c d vc x well sky130_fd_pr__nfet_01v8_lvt L=0.15 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xmr xr ib vss well sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrc ib vc xr well sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcb ib vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrb ib g sub sky130_fd_pr__res_high_po w=0.35 l=20
xrc vdd vc sub sky130_fd_pr__res_high_po w=0.35 l=9.8
xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrw pw well sub sky130_fd_pr__res_high_po w=0.35 l=1.2
xcw well vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends cs_stage3

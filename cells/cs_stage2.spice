* common-source gain stage M2, cascoded
.subckt cs_stage2 g d pw vdd vss ib sub

* rf pair and its replica pair, fingers of equal width
* The cascodes' gates sit at vdd, so the RF device and its replica below their cascodes both see
* vdd - VGS(cascode) and the mirror ratio follows the supply. The cascodes are low-threshold
* devices to leave the bottom devices 0.15 V or more at ss_0v9_70c.
* M2 40 x 5 um at 1.65 mA (high gain) and 0.75 mA (low power) at tt
xm1 x g vss well sky130_fd_pr__nfet_01v8 L=0.18 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xm1c d vc x well sky130_fd_pr__nfet_01v8_lvt L=0.15 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
* replica pair, 1/20
* The bottom device's 2 um2 give the bias ratio a sigma of about 5 %, too wide for 10 % in
* 40 samples.
xmr xr ib vss well sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrc ib vc xr well sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* replica node ac ground, gate feed 20k
xcb ib vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrb ib g sub sky130_fd_pr__res_high_po w=0.35 l=20

* cascode gate at vdd, 10k x 2 pF
xrc vdd vc sub sky130_fd_pr__res_high_po w=0.35 l=9.8
xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* p-well feed, 2k x 2 pF = 4 ns
xrw pw well sub sky130_fd_pr__res_high_po w=0.35 l=1.2
xcw well vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends cs_stage2

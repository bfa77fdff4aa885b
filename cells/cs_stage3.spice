* common-source gain stage M3, cascoded
.subckt cs_stage3 g d pw vdd vss gate_ground ib sub

* rf pair and its replica pair, fingers of equal width
* The cascodes' gates sit at vdd, so the RF device and its replica below their cascodes both see
* vdd - VGS(cascode) and the mirror ratio follows the supply. The cascodes are low-threshold
* devices to leave the bottom devices 0.15 V or more at ss_0v9_70c.
* M3 40 x 6 um at 2.55 mA (high gain) and 1.3 mA (low power) at tt
xm1 x g vss well sky130_fd_pr__nfet_01v8 L=0.18 W=240 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2
xm1c d vc x well sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2
* replica pair, 1/20
* The bottom device's 2 um2 give the bias ratio a sigma of about 5 %, too wide for 10 % in
* 40 samples.
xmr xr ib vss well sky130_fd_pr__nfet_01v8 L=0.18 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmrc ib vc xr well sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* replica node ac ground, gate feed 600 ohm
* The gate feed damps the Lb series resonance into M3's gate, which otherwise lifts the gate swing
* tenfold and sets the IIP3. Its own noise enters at M3's gate, so it is no lower than the package
* stability needs once the output shunt and the vss2 tie take the loop gain. 12.8 pF keeps the
* replica node quiet behind it.
* The replica node and the p-well return to gate_ground, the second stage's ground that M3's
* drive is referred to, and not to vss. On vss they fed the output current's bounce on the vss
* bond wire back into M3's gate and body, and K fell to 0.63 near 3 GHz with 1 nH grounds.
xcb ib gate_ground sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrb ib g sub sky130_fd_pr__res_high_po w=4 l=6.12

* cascode gate at vdd, 10k x 2 pF
xrc vdd vc sub sky130_fd_pr__res_high_po w=0.35 l=9.8
xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* p-well feed, 2k x 2 pF = 4 ns
xrw pw well sub sky130_fd_pr__res_high_po w=0.35 l=1.2
xcw well gate_ground sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends cs_stage3

* common-gate input stage
.subckt cg_stage s d pw vss ib

* rf device and its replica
* M1 20 x 10 um: 2.6 mA at 13 uA/um, gm/ID 13.1, gmb/gm 0.24 (tt, VDS 0.75, VBS 0.2), so
* gm+gmb is about 40 mS, twice 1/50 ohm, which halves M1's own share of the noise figure
xm1 d g s well sky130_fd_pr__nfet_01v8 L=0.18 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* replica 1 x 10 um, 1/20 of M1, 130 uA at VDS = VGS = 0.76 V (tt, VBS 0.2). Its source is on s,
* so it sees the drop of Ls too.
xmr ib ib s well sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate bias and ac ground, 10k x 4 pF = 40 ns
xrb ib g vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xcb g vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* p-well feed, 2k x 2 pF = 4 ns
xrw pw well vss sky130_fd_pr__res_high_po w=0.35 l=1.2
xcw well vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends cg_stage

* common-gate input stage
.subckt cg_stage s d pw vss ib sub

* rf device and its replica
* M1 20 x 12 um at about 2.6 mA (high gain) and 2.1 mA (low power) at tt. gm + gmb is close to
* twice the match, which cuts M1's own share of the noise figure. L = 0.165 um trades
* a little DIBL for fT at 2.5 GHz.
xm1 d g s well sky130_fd_pr__nfet_01v8 L=0.165 W=240 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.4
* replica 1 x 12 um, source on s so that it sees the drop across Ls too
* Its 2 um2 give the bias ratio a sigma of about 4 %, too wide for 10 % in 40 samples.
xmr dr ib s well sky130_fd_pr__nfet_01v8 L=0.165 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* M1 is not cascoded, because a cascode cost 0.7 dB of NF at ss_0v9_70c. Its drain sits below vdd
* by the drop across L1's loss and the load resistors, which scales with its current. The replica's
* own current through this resistor puts the replica drain below its gate by the same kind of drop,
* so the mirror ratio holds in both modes.
* At 1.41 um wide it drops about 55 mV, half the first value, which holds the ratio with M1's
* lower low-power current. Its drop is not in the leg's path: the leg sees the replica's gate.
xrd ib dr sub sky130_fd_pr__res_high_po w=1.41 l=0.51

* gate bias and ac ground, 10k x 4 pF = 40 ns
xrb ib g sub sky130_fd_pr__res_high_po w=0.35 l=9.8
xcb g vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* p-well feed, 2k x 2 pF = 4 ns
xrw pw well sub sky130_fd_pr__res_high_po w=0.35 l=1.2
xcw well vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends cg_stage

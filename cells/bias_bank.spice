* bias bank: pfet legs for the three stage replicas and the body-bias generator
.subckt bias_bank ibias mode i1 i2 i3 i_bb vdd vss

* The gate line pgate is set by a loop rather than by a pfet diode. At L = 0.18 um the pfet loses
* about 30% of its current from 0.5 V down to 0.1 V of VSD, and the legs see 0.05 V (the i1 legs
* at ss_0v9_0c) to 0.43 V (ff_1v1_70c). xmref therefore drives an nfet diode (xmsense) that sits
* near the replicas' voltage, so every leg sees about the VSD of xmref. The loop makes xmcompare,
* a copy of xmsense, sink exactly the current driven into ibias. All pfet legs run at 0.1 uA/um, gm/ID 15.5
* (tt) to 17 (ss_0v9_0c), VDSsat 0.056 V, VSG 0.71 V (tt) and 0.83 V (ss_0v9_0c).

* mode decode
xmodep mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoden mode_b mode vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference loop
* 20 uA at 2 uA/um, gm/ID 7.7; L = 4 for 0.47% sigma and little DIBL at its lower VDS
xmcompare ibias sense vss vss sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* equal to xmcompare; 0.79 V (tt) and 0.81 V (ss_0v9_0c), near the high-gain replicas
xmsense sense sense vss vss sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 20 uA at 0.1 uA/um like the legs; its error is common to every output
xmref sense pgate vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
* gain device, 37 uA (tt) to 48 uA (ss_0v9_0c)
* At W = 60 it pulled pgate to 0.07 V at ss_0v9_0c from triode. At W = 150 it holds 15 mV above
* VDSAT there with 21 uA of reference.
xmgain pgate ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
* gate line load, 0.16 uA/um; its gm sets the pgate pole above the loop's 25 to 40 MHz crossover
xmload pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=240 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5

* loop compensation, 2 pF with a 2.5k zero
* The zero resistor sets the loop gain above the crossover, and so the gain margin. bias_loop
* gives 49 degrees and 12 dB or more in both modes at the sign-off corners from 19 to 21 uA, and
* 10.5 dB at ss with 1.1 V, 0 C and 22 uA, where high-resistance poly costs the most.
xrzero ibias comp vss sky130_fd_pr__res_high_po w=0.35 l=2
xccomp comp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* An ideal reference source still drives 20 uA while vdd is at 0 and would charge ibias far up.
* The drain junction of this off pfet holds ibias to one diode above vdd, so start-up stays short.
xmclamp ibias vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output legs, 5 um fingers at about 0.5 uA each (tt)
* Every leg is wider than 300 um, so each output's current sigma, the loop's share included,
* is 1.4 to 1.8 % at tt in 40 samples of bias_bank_dc.
* For an even nf, ad = 0.725 nf, as = 0.725 nf + 1.45, pd = 5.29 nf, ps = 5.29 nf + 10.58.
* For an odd nf, ad = as = 0.725 (nf + 1) and pd = ps = 5.29 (nf + 1).
* i1 105 uA base
* Hazard: M1's gate sits at V(s1) plus M1's VGS, 0.85 V at ss_0v9_0c, so at 0.9 V these legs run 2
* to 8 mV below their VDSAT. There they deliver 13 % less than at tt, and their current moves
* about 0.3 % for each mV of supply.
* M1 drops to 0.75 of its high-gain current in low power at tt, which saves 0.25 mW and keeps S11
* (0.84 at ss_0v9_0c, where the high-gain legs are starved). Below 100 uA M1's drain rises far
* enough that its DIBL takes the bias ratio past 10 % at ff, 1.1 V.
xmi1 i1 pgate vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1030 nf=206 ad=149.35 as=150.8 pd=1089.74 ps=1100.32
* i1 +35 uA in high gain
xmi1_mode i1 pgate_mode vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=375 nf=75 ad=55.1 as=55.1 pd=402.04 ps=402.04
* i2 36 uA base
xmi2 i2 pgate vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=330 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72
* i2 +44 uA in high gain
xmi2_mode i2 pgate_mode vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=445 nf=89 ad=65.25 as=65.25 pd=476.1 ps=476.1
* i3 62 uA base
xmi3 i3 pgate vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=575 nf=115 ad=84.1 as=84.1 pd=613.6 ps=613.6
* i3 +62 uA in high gain
* With 113 uA here M3 sat 9 mV above VDSAT at ss_0v9_70c, because its cascode's VGS sets its VDS.
xmi3_mode i3 pgate_mode vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=635 nf=127 ad=92.8 as=92.8 pd=677.12 ps=677.12
* body-bias generator 40 uA
* Its load sits at 0.6 V, lower than xmsense, so the leg's extra VSD gives 1 to 5 % over its
* share through DIBL (40.4 to 42.1 uA from tt to ss_0v9_0c).
xmi_bb i_bb pgate vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=340 nf=68 ad=49.3 as=50.75 pd=359.72 ps=370.3

* mode leg gate switch
* sized to settle the mode leg gates (330 um2) within 0.12 us; at ff_1v1_70c pgate sits at 0.54 V,
* where both halves are weak
xswitchn pgate mode pgate_mode vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xswitchp pgate mode_b pgate_mode vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmode_off pgate_mode mode vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_bank

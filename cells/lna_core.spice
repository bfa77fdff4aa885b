* nailbias-lna core: three stages, bias bank, body-bias generator, coupling, filters and bypass
.subckt lna_core rfin s1 d1 vd1 lg_a lg_b d2 vd2 lb_a lb_b d3 vd3 rfout mode ibias vpw pw vdd vss
+ vssin vss2

* Three ground pads. vssin carries the input loop alone (Ls, M1's gate and well caps), vss2 the
* second stage, the first stage's load returns and the output stage's gate and well bypass, vss the
* output stage's sources and load, the bias and the substrate.
* With one shared ground, the bond wire's voltage from M3's current reached M1's gate and M2's
* source and the LNA oscillated near 1 GHz in its package.

* input ground tie, 300 ohm to vss
* It damps the resonance of the vssin bond wire with vssin's own capacitance, which with 1 nH
* made the input negative near 8 GHz. A lower tie lets the output stage's ground bounce reach
* M1's gate, which closes a loop near 2.7 GHz and lowers S11 at the package pin.
xrj1 vssin vss vss sky130_fd_pr__res_high_po w=4 l=2.4

* second ground tie, 15 ohm to vss
* The supply decaps bridge vss2 (vd1, vd2) and vss (vdd, vd3) through the filter resistors, and
* with the two bond wires they make a tank near 3 GHz in which M3's gate (on vss2) and source (on
* vss) sit on opposite ends. With a long input bond the LNA oscillated there. The tie damps the
* tank at about its 13 ohm characteristic impedance.
xrj2 vss2 vss vss sky130_fd_pr__res_high_po w=40 l=0.58

* input dc block, 12 pF
xcin rfin s1 sky130_fd_pr__cap_mim_m3_1 w=77.46 l=77.46

* common-gate stage into L1 (40 nH) through 40 ohm
xcg s1 dm1 pw vssin i1 vss cg_stage
xr1 dm1 d1 vss sky130_fd_pr__res_high_po w=20 l=1.17
* The d1 shunt cap and the vd1 decoupling return to vss2, where the next stage's input is
* referred. Returned to vssin, stage 1's load current ran through the input bond wire, which
* also holds M1's gate, and K fell to 0.09 at ff_1v1_0c in the package.
xcp1 dm1 vss2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* interstage 1, 1.6 pF in series with Lg (16.5 nH) into M2's gate
* The series resonance lifts M2's gate near 2.5 GHz, where d1's own load has rolled off, so M2's
* noise stays small at the top of the band.
xc1 dm1 lg_a sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
xcs1 lg_b dm2 pw vdd vss2 i2 vss cs_stage2

* second stage load: L2 (13 nH) through 285 ohm, de-Q'd by 280 ohm across both
xr2 dm2 d2 vss sky130_fd_pr__res_high_po w=10 l=7.45
xrq2 dm2 vd2 vss sky130_fd_pr__res_high_po w=2.04 l=0.51
xcp2 dm2 vss2 sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14

* interstage 2, 2.1 pF in series with Lb (17.5 nH) into M3's gate
xc2 dm2 lb_a sky130_fd_pr__cap_mim_m3_1 w=32.4 l=32.4
xcs2 lb_b dm3 pw vdd vss vss2 i3 vss cs_stage3

* output stage load: L3 (4.9 nH) through 30 ohm, dc block 12 pF
xr3 dm3 d3 vss sky130_fd_pr__res_high_po w=20 l=0.55
xcout dm3 rfout sky130_fd_pr__cap_mim_m3_1 w=77.46 l=77.46

* output damper, 60 ohm and 1 pF
* Its corner near 2.7 GHz pulls the gain peak of M3's gate resonance below the band's own peak in
* both modes, and it loads the output near 10 GHz, where BSIM4's body resistors, in parallel across
* the cascode's fingers, took abs(S22) past 1 in low power.
xrsh dm3 dsh vss sky130_fd_pr__res_high_po w=10 l=0.58
xcsh dsh vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* high-gain output shunt
* The switch's own channel is the shunt, about 30 ohm at tt. Its resistance rises on slow, hot
* silicon, so it takes least gain where the noise figure is worst. The excess high gain is spent here,
* after M2, because every dB taken before M2 costs noise.
xsw rfout sw_gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xrsw mode sw_gate vss sky130_fd_pr__res_high_po w=0.35 l=9.8

* bias
xbank ibias mode i1 i2 i3 ibb vdd vss bias_bank
xbbg ibb vpw pw vdd vss bbgen

* supply bypass, 10 pF
xcdd vdd vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* stage supplies, filtered
* Each load inductor returns to its own RC-filtered node. The filters take the stages' RF
* currents off the vdd bond wire above a few GHz only (30 ohm with 3 pF for vd1), but the
* resistors damp the decaps against the bond wire, and the package rows hold K above 1.
xrf1 vdd vd1 vss sky130_fd_pr__res_high_po w=20 l=0.55
xcf1 vd1 vss2 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73
xrf2 vdd vd2 vss sky130_fd_pr__res_high_po w=20 l=0.55
xcf2 vd2 vss2 sky130_fd_pr__cap_mim_m3_1 w=74.16 l=74.16
* M3's filter resistor is half the first one's, because its drop is taken from the cascode's
* VDS. At 98 ohm the cascode sat 32 mV above VDSAT at ss_0v9_70c.
xrf3 vdd vd3 vss sky130_fd_pr__res_high_po w=20 l=2.4
xcf3 vd3 vss sky130_fd_pr__cap_mim_m3_1 w=72.46 l=72.46
.ends lna_core

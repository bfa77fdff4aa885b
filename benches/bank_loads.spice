* loads of the bias bank's outputs for its block benches
* The three stages take i1, i2 and i3 with their p-wells held at 0.25 V, the inductors' losses and
* load resistors standing in for the loads at DC, and bbgen takes i_bb. vsense1 to vsense3 and
* vsense_bb read the leg currents.
vwell well 0 0.25
vsense1 i1 replica1 0
vsense2 i2 replica2 0
vsense3 i3 replica3 0
xstage1 s1 d1 well 0 replica1 0 cg_stage
rls s1 0 34.5
rload1 d1 vdd 110
xstage2 g2 d2 well vdd 0 replica2 0 cs_stage2
rload2 d2 vdd 60
xstage3 g3 d3 well vdd 0 0 replica3 0 cs_stage3
rload3 d3 vdd 35
vsense_bb i_bb bb 0
xgen bb vpw pw vdd 0 bbgen
vbody vpw pw 0

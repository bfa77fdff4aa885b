* package: grounds and RF ports on bond wires, the supply on a bond wire or from the SoC's regulator

* ground pads, each on its own bond wire, and the RF ports
.subckt package_pads rfin rfout vss rfin_pad rfout_pad vss_pad vssin_pad vss2_pad lvssin=0.5n lvss2=0.5n
+ lvss=0.5n lrf=0.5n
lvss vss_pad vss {lvss}
lvssin vssin_pad vss {lvssin}
lvss2 vss2_pad vss {lvss2}
lrfin rfin rfin_pad {lrf}
lrfout rfout_pad rfout {lrf}
.ends package_pads

* supply on its own bond wire from the board
.subckt package_bond rfin rfout mode ibias vpw pw vdd vss lvdd=1n lvssin=0.5n lvss2=0.5n lvss=0.5n
+ lrf=0.5n
lvdd vdd vdd_pad {lvdd}
xpads rfin rfout vss rfin_pad rfout_pad vss_pad vssin_pad vss2_pad package_pads lvssin={lvssin}
+ lvss2={lvss2} lvss={lvss} lrf={lrf}
xlna rfin_pad rfout_pad mode ibias vpw pw vdd_pad vss_pad vssin_pad vss2_pad lna
.ends package_bond

* supply from an on-chip regulator
* The regulator is referred to the die's ground, which is the vss pad; the SoC's own ground pins
* join that ground to the board's beside the LNA's bond wire. Their 1 mohm keeps the two
* inductors from forming a loop with no resistance, on which the operating point fails.
.subckt package_regulator rfin rfout mode ibias vpw pw vss lvssin=0.5n lvss2=0.5n lvss=0.5n lrf=0.5n
vreg reg_out vss_pad {vdd}
rreg reg_out vdd_pad 0.5
creg vdd_pad vss_pad 200p
lsoc vss_pad soc 0.2n
rsoc soc vss 1m
xpads rfin rfout vss rfin_pad rfout_pad vss_pad vssin_pad vss2_pad package_pads lvssin={lvssin}
+ lvss2={lvss2} lvss={lvss} lrf={lrf}
xlna rfin_pad rfout_pad mode ibias vpw pw vdd_pad vss_pad vssin_pad vss2_pad lna
.ends package_regulator

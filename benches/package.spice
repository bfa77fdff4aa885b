* bond wires and package planes around the LNA
.subckt lna_package rfin rfout mode ibias vpw pw vdd vss
lvdd vdd vdd_pad 1n
lvss vss_pad vss 0.5n
lvssin vssin_pad vss 0.5n
lvss2 vss2_pad vss 0.5n
lrfin rfin rfin_pad 0.5n
lrfout rfout_pad rfout 0.5n
xlna rfin_pad rfout_pad mode ibias vpw pw vdd_pad vss_pad vssin_pad vss2_pad lna
.ends lna_package

* nailbias-lna top level
.subckt lna rfin rfout mode ibias vpw pw vdd vss vssin vss2
xcore rfin s1 d1 vd1 lg_a lg_b d2 vd2 lb_a lb_b d3 vd3 rfout mode ibias vpw pw vdd vss vssin vss2 lna_core
xls s1 vssin ind_q10 ind=37.4n
xl1 d1 vd1 ind_q10 ind=32.6n
xlg lg_a lg_b ind_q10 ind=10.2n
xl2 d2 vd2 ind_q10 ind=10.3n
xlb lb_a lb_b ind_q10 ind=21.1n
xl3 d3 vd3 ind_q10 ind=2.57n
.ends lna

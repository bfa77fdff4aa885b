* nailbias-lna top level: the core and its six lumped inductors
.subckt lna rfin rfout mode ibias vpw pw vdd vss
xcore rfin s1 d1 lg_a lg_b d2 lb_a lb_b d3 rfout mode ibias vpw pw vdd vss lna_core
xls s1 vss ind_q10 ind=24n
xl1 d1 vdd ind_q10 ind=35n
xlg lg_a lg_b ind_q10 ind=10.2n
xl2 d2 vdd ind_q10 ind=9n
xlb lb_a lb_b ind_q10 ind=18.2n
xl3 d3 vdd ind_q10 ind=2n
.ends lna

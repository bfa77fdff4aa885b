* lumped on-chip inductor, Q of 10 at 1.6 GHz
.subckt ind_q10 a b ind=10n
l1 a mid {ind}
r1 mid b {2*3.14159265*1.6e9*ind/10}
.ends ind_q10

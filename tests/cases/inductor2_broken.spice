* inductor2 model without ind2_cs, for the ngspice-error case
.func ind2_l(w,s,d,n) {1e-9}
.subckt inductor2 LA LB SUB w=6e-6 s=2.1e-6 d=120e-6 nr_r=2 sub=1
L0 LA LB {ind2_l(w,s,d,nr_r)}
.ends inductor2

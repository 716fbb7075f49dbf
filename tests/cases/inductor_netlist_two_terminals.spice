.subckt bad A B
XL1 A B inductor2 w=6u s=2.1u d=120u nr_r=5
.ends bad

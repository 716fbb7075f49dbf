.subckt bad A B VSS
XL1 A B VSS inductor2 w=6u s=2.1u d=12O0u nr_r=5
.ends bad

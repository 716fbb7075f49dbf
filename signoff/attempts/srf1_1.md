Written by signoff/attempts/srf1.tcl from the model okanotch::inductor::oneport at 27 C.

Attempt 1 for the row srf1 of spiral_test, the drawn L1.

| geometry | w=5u s=4u d=111.2u nr_r=5 |
|---|---|
| outer diameter | 193.2 um |
| L at 2.4 GHz | 6.09 nH |
| Q at 2.4 GHz | 8.5 |
| self-resonance | 9.72 GHz |
| limit | 14 GHz |

Written by signoff/attempts/srf1.tcl from the model okanotch::inductor::oneport at 27 C.

Attempt 1 for the row srf1 of spiral_test, the drawn L1, for the best Q at 6 nH among the candidates.

| geometry | w=5u s=4u d=111.2u nr_r=5 |
|---|---|
| outer diameter | 193.2 um |
| L at 2.4 GHz | 6.00 nH |
| Q at 2.4 GHz | 8.7 |
| self-resonance | 11.01 GHz |
| limit | 14 GHz |

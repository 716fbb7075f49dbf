Written by signoff/attempts/srf1.tcl from the model okanotch::inductor::oneport at 27 C.

Attempt 3 for the row srf1 of spiral_test, the least width and a wide space, the highest self-resonance that the model's search found for 6 nH.

| geometry | w=2u s=8u d=74.2u nr_r=6 |
|---|---|
| outer diameter | 178.2 um |
| L at 2.4 GHz | 6.01 nH |
| Q at 2.4 GHz | 3.9 |
| self-resonance | 12.97 GHz |
| limit | 14 GHz |

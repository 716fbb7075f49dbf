Written by signoff/attempts/srf1.tcl from the model okanotch::inductor::oneport at 27 C.

Attempt 2 for the row srf1 of spiral_test, narrower turns spaced wider, six turns.

| geometry | w=4u s=5u d=77.1u nr_r=6 |
|---|---|
| outer diameter | 175.1 um |
| L at 2.4 GHz | 6.01 nH |
| Q at 2.4 GHz | 7.3 |
| self-resonance | 11.63 GHz |
| limit | 14 GHz |

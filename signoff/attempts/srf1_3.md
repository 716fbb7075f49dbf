Written by signoff/attempts/srf1.tcl from the model okanotch::inductor::oneport at 27 C.

Attempt 3 for the row srf1 of spiral_test, the highest self-resonance at 6 nH inside 250 um, which okanotch inductor -l 6n -f 2.4g -srf 14g names when it refuses the target.

| geometry | w=2u s=12u d=69.01u nr_r=6 |
|---|---|
| outer diameter | 213.0 um |
| L at 2.4 GHz | 6.00 nH |
| Q at 2.4 GHz | 3.4 |
| self-resonance | 12.87 GHz |
| limit | 14 GHz |

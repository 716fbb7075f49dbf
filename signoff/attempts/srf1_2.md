Written by signoff/attempts/srf1.tcl from the model okanotch::inductor::oneport at 27 C.

Attempt 2 for the row srf1 of spiral_test, the best Q at 6 nH with a self-resonance of at least 10.6 GHz, from okanotch inductor -l 6n -f 2.4g -srf 10.6g.

| geometry | w=7u s=8u d=111.88u nr_r=5 |
|---|---|
| outer diameter | 245.9 um |
| L at 2.4 GHz | 6.00 nH |
| Q at 2.4 GHz | 9.2 |
| self-resonance | 10.75 GHz |
| limit | 14 GHz |

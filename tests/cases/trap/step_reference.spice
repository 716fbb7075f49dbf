* a stand-in for the constant-gm reference whose bias steps from 0 to 0.6 V at 5 us
.subckt constant_gm VDD VSS bias mirror
Vstep bias VSS pwl(0 0 5u 0 5.001u 0.6)
.ends constant_gm

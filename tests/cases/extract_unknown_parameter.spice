.subckt spiral_test L1A L1B L2A L2B VSS
XL1 L1A L1B VSS inductor2 w=6u s=2.1u d=120u nr_r=5 q=3
.ends spiral_test

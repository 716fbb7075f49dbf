.subckt spiral_test L1A L1B L2A L2B VSS
XL1 L1A L1B VSS inductor2 w=5u s=4u d=111.2u nr_r=5
XL2 L2A L2B VSS inductor2 w=8u s=2.1u d=110u nr_r=2
.ends spiral_test

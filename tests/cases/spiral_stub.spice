.subckt spiral_test L1A L1B L2A L2B VSS
L1 L1A m1 6n
R1 m1 L1B 5
C1 L1A VSS 20f
C2 L1B VSS 20f
L2 L2A m2 1n
R2 m2 L2B 1
C3 L2A VSS 10f
C4 L2B VSS 10f
.ends

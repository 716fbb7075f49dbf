.subckt spiral_test L1A L1B L2A L2B LSMALLA LSMALLB LWIDEA LWIDEB LNOTCHA LNOTCHB VSS
L1 L1A m1 6n
R1 m1 L1B 5
C1 L1A VSS 20f
X2 L2A L2B VSS no_such_inductor
.ends

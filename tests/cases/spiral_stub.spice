.subckt spiral_test L1A L1B L2A L2B LSMALLA LSMALLB LWIDEA LWIDEB LNOTCHA LNOTCHB VSS
L1 L1A m1 6n
R1 m1 L1B 5
C1 L1A VSS 20f
C2 L1B VSS 20f
L2 L2A m2 1n
R2 m2 L2B 1
C3 L2A VSS 10f
C4 L2B VSS 10f
L3 LSMALLA m3 0.03n
R3 m3 LSMALLB 0.2
L4 LWIDEA m4 4n
R4 m4 LWIDEB 3
C7 LWIDEA VSS 40f
C8 LWIDEB VSS 40f
L5 LNOTCHA m5 2.5n
R5 m5 LNOTCHB 2
C9 LNOTCHA VSS 30f
C10 LNOTCHB VSS 30f
.ends

.subckt spiral_test L1A L1B L2A L2B LSMALLA LSMALLB LWIDEA LWIDEB LNOTCHA LNOTCHB VSS
XL1 L1A L1B VSS inductor2 w=5u s=4u d=111.2u nr_r=5
XL2 L2A L2B VSS inductor2 w=8u s=2.1u d=110u nr_r=2
XLSMALL LSMALLA LSMALLB VSS inductor2 w=2u s=2u d=10.47u nr_r=1
XLWIDE LWIDEA LWIDEB VSS inductor2 w=8u s=2.1u d=193.6u nr_r=3
XLNOTCH LNOTCHA LNOTCHB VSS inductor2 w=17u s=2u d=131.07u nr_r=3
.ends spiral_test

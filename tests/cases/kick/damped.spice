.subckt uwb_lna RFIN RFOUT VDD VSS
Rin RFIN VSS 50
Rout RFOUT VSS 50
Rsupply VDD VSS 1k
Ld D5 VSS 1n
Cd D5 VSS 0.80772p
Rd D5 VSS 2.5k
Lz Z VSS 1n
Cz Z VSS 0.80772p
Rz Z VSS 5k
.ends uwb_lna

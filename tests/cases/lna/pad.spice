* 6 dB pi pad between 50 ohm ports, 5 mA DC load on VDD
.subckt uwb_lna RFIN RFOUT VDD VSS
Rinput RFIN VSS 150.476
Rseries RFIN RFOUT 37.352
Routput RFOUT VSS 150.476
Rdc VDD VSS 240
.ends

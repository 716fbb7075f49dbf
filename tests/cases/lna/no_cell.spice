* the pad under another name
.subckt uwb_lna_pad RFIN RFOUT VDD VSS
Rinput RFIN VSS 150.476
Rseries RFIN RFOUT 37.352
Routput RFOUT VSS 150.476
.ends

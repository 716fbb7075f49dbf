* the pad with a series resistor of a model that no file defines
.subckt uwb_lna RFIN RFOUT VDD VSS
Rinput RFIN VSS 150.476
Rseries RFIN RFOUT nokit_resistor r=37.352
Routput RFOUT VSS 150.476
.ends

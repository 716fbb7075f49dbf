* two VCCS stages between resistive sections, so that every node's gain is flat and known in closed form
.subckt uwb_lna RFIN RFOUT VDD VSS
Rseries RFIN a 100
Rshunt a VSS 300
G1 b VSS a VSS 0.02
Rb b VSS 200
G2 c VSS b VSS 0.01
Rc c VSS 150
Rdivider c RFOUT 100
Rtail RFOUT VSS 200
.ends uwb_lna

* gain stage without a reverse path, so S12 is zero and K cannot be formed
.subckt uwb_lna RFIN RFOUT VDD VSS
Rin RFIN VSS 50
Edrive drive VSS RFIN VSS 4
Rout drive RFOUT 50
.ends

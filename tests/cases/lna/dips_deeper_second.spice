* gain stage with two dips in each band, the deeper one second in the low band and first in the high band
.subckt uwb_lna RFIN RFOUT VDD VSS
Rin RFIN VSS 50
Rdip1 RFIN a1 40
Ldip1 a1 b1 10n
Cdip1 b1 VSS 206.778f
Rdip2 RFIN a2 10
Ldip2 a2 b2 10n
Cdip2 b2 VSS 136.995f
Rdip3 RFIN a3 10
Ldip3 a3 b3 10n
Cdip3 b3 VSS 45.0316f
Rdip4 RFIN a4 40
Ldip4 a4 b4 10n
Cdip4 b4 VSS 28.0668f
Edrive drive VSS RFIN VSS 4
Rout drive RFOUT 50 noisy=0
Rfeedback RFIN RFOUT 1meg noisy=0
Rdc VDD VSS 600
.ends

* gain stage with notches at 2.4 GHz and 5.6 GHz that reject 6.01 dB and 8.01 dB
.subckt uwb_lna RFIN RFOUT VDD VSS
Rin RFIN VSS 50
Rdip1 RFIN a1 20.632
Ldip1 a1 b1 10n
Cdip1 b1 VSS 439.762f
Rdip2 RFIN a2 12.640
Ldip2 a2 b2 10n
Cdip2 b2 VSS 80.7726f
Edrive drive VSS RFIN VSS 4
Rout drive RFOUT 50 noisy=0
Rfeedback RFIN RFOUT 1meg noisy=0
.ends

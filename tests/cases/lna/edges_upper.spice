* gain stage with dips at 5.2 GHz and 11.2 GHz, above each band
.subckt uwb_lna RFIN RFOUT VDD VSS
Rin RFIN VSS 50
Rdip1 RFIN a1 5
Ldip1 a1 b1 10n
Cdip1 b1 VSS 93.6771f
Rdip2 RFIN a2 5
Ldip2 a2 b2 10n
Cdip2 b2 VSS 20.1932f
Edrive drive VSS RFIN VSS 4
Rout drive RFOUT 50 noisy=0
Rfeedback RFIN RFOUT 1meg noisy=0
.ends

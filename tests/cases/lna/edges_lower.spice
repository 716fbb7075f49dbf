* gain stage with a dip at 2.6 GHz, below both bands
.subckt uwb_lna RFIN RFOUT VDD VSS
Rin RFIN VSS 50
Rdip1 RFIN a1 5
Ldip1 a1 b1 10n
Cdip1 b1 VSS 374.709f
Edrive drive VSS RFIN VSS 4
Rout drive RFOUT 50 noisy=0
Rfeedback RFIN RFOUT 1meg noisy=0
.ends

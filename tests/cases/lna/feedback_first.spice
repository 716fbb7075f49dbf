* gain stage with reverse paths that resonate at 4.0 GHz and 8.0 GHz, the stronger one at 4.0 GHz
.subckt uwb_lna RFIN RFOUT VDD VSS
Rin RFIN VSS 50
Edrive drive VSS RFIN VSS 4
Rout drive RFOUT 50 noisy=0
Rfeedback RFIN RFOUT 1meg noisy=0
Rback1 RFIN c1 2000 noisy=0
Lback1 c1 d1 1u
Cback1 d1 RFOUT 1.58314f
Rback2 RFIN c2 5000 noisy=0
Lback2 c2 d2 1u
Cback2 d2 RFOUT 0.395786f
.ends

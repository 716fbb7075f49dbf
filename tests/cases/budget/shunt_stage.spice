* a shunt resistor at the input, a noiseless unity VCVS, a series resistor and a shunt resistor at
* the output, the resistors instanced as subcircuits as the sizer's netlists instance every device
.subckt noisy_resistor a b r=50
R a b {r}
.ends noisy_resistor

.subckt uwb_lna RFIN RFOUT VDD VSS
XR1 RFIN VSS noisy_resistor r=200
E1 drive VSS RFIN VSS 1
XR2 drive RFOUT noisy_resistor r=20
XR3 RFOUT VSS noisy_resistor r=500
.ends uwb_lna

uwb_lna noise testbench: NF with a 50 ohm source referred to 290 K, output into a noiseless 50 ohm load
* The load is noiseless so that NF counts what the block adds. The sweep steps 10 MHz from
* 3.1 GHz, so 3.1 GHz is sample 0, 4.75 GHz 165, 6.1 GHz 300 and 10.6 GHz 750.

Xdut RFIN RFOUT VDD VSS uwb_lna
Vsupply VDD 0 {vdd}
Vground VSS 0 dc 0
Vsource src 0 dc 0 ac 1
Rsource src RFIN 50
Rload RFOUT 0 50 noisy=0

* ngspice 45 gives zero noise for dtemp={16.85-temper} on an instance, so the corner
* temperature is read from this source in the operating point and the source resistor altered
Bthermometer celsius 0 V=temper

.control
op
let celsius = v(celsius)
let shift = 16.85 - celsius
alter rsource dtemp = $&shift
echo celsius = $&celsius

* transfer from the source emf
ac lin 751 3.1g 10.6g
let gain = mag(v(rfout))
set acplot = "$curplot"

* noise writes the spectra and then the totals, so the spectra are the previous plot
noise v(RFOUT) Vsource lin 751 3.1g 10.6g
setplot previous
let nf = 10*log10(onoise_spectrum^2/(4*1.380649e-23*290*50*{$acplot}.gain^2))

let nf_low_max_db = vecmax(nf[0,165])
let nf_high_max_db = vecmax(nf[300,750])
let nf_3g1_db = nf[0]
let nf_4g75_db = nf[165]
let nf_6g1_db = nf[300]
let nf_10g6_db = nf[750]
let onoise_3g1 = onoise_spectrum[0]
let onoise_4g75 = onoise_spectrum[165]
let onoise_6g1 = onoise_spectrum[300]
let onoise_10g6 = onoise_spectrum[750]

echo nf_low_max_db = $&nf_low_max_db
echo nf_high_max_db = $&nf_high_max_db
echo nf_3g1_db = $&nf_3g1_db
echo nf_4g75_db = $&nf_4g75_db
echo nf_6g1_db = $&nf_6g1_db
echo nf_10g6_db = $&nf_10g6_db
echo onoise_3g1 = $&onoise_3g1
echo onoise_4g75 = $&onoise_4g75
echo onoise_6g1 = $&onoise_6g1
echo onoise_10g6 = $&onoise_10g6
.endc
.end

uwb_lna s-parameter testbench: 50 ohm ports at RFIN and RFOUT, supply current from the operating point
* The block DC-blocks its own ports. The sweep steps 10 MHz from 0.1 GHz, so sample n lies at
* 0.1 GHz + n x 10 MHz and every band edge is a sample: 2.4 GHz is 230, 3.1 GHz 300, 4.75 GHz 465,
* 5.6 GHz 550, 6.1 GHz 600 and 10.6 GHz 1050. The band figures take slices between edge samples.

Xdut RFIN RFOUT VDD VSS uwb_lna
Vsupply VDD 0 {vdd}
Vground VSS 0 dc 0
Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let idd_ma = -1000*i(vsupply)
echo idd_ma = $&idd_ma

sp lin 1991 0.1g 20g
let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
let s12_db = db(s_1_2)

* band extremes
let s21_low_min_db = vecmin(s21_db[300,465])
let s21_high_min_db = vecmin(s21_db[600,1050])
let s11_low_max_db = vecmax(s11_db[300,465])
let s11_high_max_db = vecmax(s11_db[600,1050])
let s12_low_max_db = vecmax(s12_db[300,465])
let s12_high_max_db = vecmax(s12_db[600,1050])

* ngspice has no two-argument min or max, so both are formed from the sum and the difference
let s21_bands_min_db = (s21_low_min_db + s21_high_min_db - abs(s21_low_min_db - s21_high_min_db))/2
let s12_max_db = (s12_low_max_db + s12_high_max_db + abs(s12_low_max_db - s12_high_max_db))/2

* rejection
let rejection_5g6_db = s21_bands_min_db - s21_db[550]
let rejection_2g4_db = s21_low_min_db - s21_db[230]

* Rollett K over the whole sweep
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)

* S21 and S11 at the band edges
let s21_3g1_db = s21_db[300]
let s21_4g75_db = s21_db[465]
let s21_6g1_db = s21_db[600]
let s21_10g6_db = s21_db[1050]
let s11_3g1_db = s11_db[300]
let s11_4g75_db = s11_db[465]
let s11_6g1_db = s11_db[600]
let s11_10g6_db = s11_db[1050]

echo s21_low_min_db = $&s21_low_min_db
echo s21_high_min_db = $&s21_high_min_db
echo s11_low_max_db = $&s11_low_max_db
echo s11_high_max_db = $&s11_high_max_db
echo rejection_5g6_db = $&rejection_5g6_db
echo rejection_2g4_db = $&rejection_2g4_db
echo s12_max_db = $&s12_max_db
echo k_min = $&k_min
echo s21_3g1_db = $&s21_3g1_db
echo s21_4g75_db = $&s21_4g75_db
echo s21_6g1_db = $&s21_6g1_db
echo s21_10g6_db = $&s21_10g6_db
echo s11_3g1_db = $&s11_3g1_db
echo s11_4g75_db = $&s11_4g75_db
echo s11_6g1_db = $&s11_6g1_db
echo s11_10g6_db = $&s11_10g6_db
.endc
.end

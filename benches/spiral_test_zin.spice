spiral_test input impedance of each spiral
* LA driven, LB and the substrate grounded, as Y11 of a two-port with the far port shorted

Xdut l1a 0 l2a 0 lsmalla 0 lwidea 0 lnotcha 0 0 spiral_test
V1 l1a 0 dc 0 ac 1
V2 l2a 0 dc 0 ac 1
Vsmall lsmalla 0 dc 0 ac 1
Vwide lwidea 0 dc 0 ac 1
Vnotch lnotcha 0 dc 0 ac 1

* .ac rather than .sp: ngspice 45 takes 1.4 s for six ports and 94 s for eight ports at 1000 points
.ac lin 10000 10e6 100e9

.control
run

let z1 = -1/i(v1)
let z2 = -1/i(v2)
let zsmall = -1/i(vsmall)
let zwide = -1/i(vwide)
let znotch = -1/i(vnotch)
let x1 = imag(z1)
let x2 = imag(z2)
let xwide = imag(zwide)
let xnotch = imag(znotch)
let q1 = imag(z1)/real(z1)
let q2 = imag(z2)/real(z2)
let qsmall = imag(zsmall)/real(zsmall)
let qwide = imag(zwide)/real(zwide)
let qnotch = imag(znotch)/real(znotch)
let l1 = 1e9*imag(z1)/(2*pi*frequency)
let l2 = 1e9*imag(z2)/(2*pi*frequency)
let lsmall = 1e9*imag(zsmall)/(2*pi*frequency)
let lwide = 1e9*imag(zwide)/(2*pi*frequency)
let lnotch = 1e9*imag(znotch)/(2*pi*frequency)

meas ac l1_nh find l1 at=2.4e9
meas ac l2_nh find l2 at=2.4e9
meas ac lsmall_nh find lsmall at=2.4e9
meas ac lwide_nh find lwide at=2.4e9
meas ac lnotch_nh find lnotch at=5.6e9
meas ac q1_2g4 find q1 at=2.4e9
meas ac q1_5g6 find q1 at=5.6e9
meas ac q2_2g4 find q2 at=2.4e9
meas ac q2_5g6 find q2 at=5.6e9
meas ac qsmall_5g6 find qsmall at=5.6e9
meas ac qwide_2g4 find qwide at=2.4e9
meas ac qwide_5g6 find qwide at=5.6e9
meas ac qnotch_5g6 find qnotch at=5.6e9

* self-resonance, the first zero of the reactance
meas ac srf1_hz when x1=0 cross=1
meas ac srf2_hz when x2=0 cross=1
meas ac srfwide_hz when xwide=0 cross=1
meas ac srfnotch_hz when xnotch=0 cross=1
let srf1_ghz = srf1_hz/1e9
let srf2_ghz = srf2_hz/1e9
let srfwide_ghz = srfwide_hz/1e9
let srfnotch_ghz = srfnotch_hz/1e9
echo "srf1_ghz = $&srf1_ghz"
echo "srf2_ghz = $&srf2_ghz"
echo "srfwide_ghz = $&srfwide_ghz"
echo "srfnotch_ghz = $&srfnotch_ghz"
.endc
.end

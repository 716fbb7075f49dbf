spiral_test two-port measurement
* each spiral between two 50 ohm ports, substrate grounded

Xdut p1 p2 p3 p4 0 spiral_test
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
V3 p3 0 dc 0 ac 1 portnum 3 z0 50
V4 p4 0 dc 0 ac 1 portnum 4 z0 50

.sp lin 10000 10e6 100e9

.control
run

* input impedance with the far lead grounded
let z1 = 1/Y_1_1
let z2 = 1/Y_3_3
let x1 = imag(z1)
let x2 = imag(z2)
let q1 = imag(z1)/real(z1)
let q2 = imag(z2)/real(z2)
let l1 = 1e9*imag(z1)/(2*pi*frequency)
let l2 = 1e9*imag(z2)/(2*pi*frequency)

meas sp l1_nh find l1 at=2.4e9
meas sp l2_nh find l2 at=2.4e9
meas sp q1_2g4 find q1 at=2.4e9
meas sp q1_5g6 find q1 at=5.6e9
meas sp q2_2g4 find q2 at=2.4e9
meas sp q2_5g6 find q2 at=5.6e9

* self-resonance by a loop, because meas when crashes ngspice 45 on sp data
let f = real(frequency)
let n = length(f)
let k = 1
while k < n
  if x1[k] < 0
    let srf1_hz = f[k-1] + (f[k]-f[k-1])*x1[k-1]/(x1[k-1]-x1[k])
    break
  end
  let k = k + 1
end
let k = 1
while k < n
  if x2[k] < 0
    let srf2_hz = f[k-1] + (f[k]-f[k-1])*x2[k-1]/(x2[k-1]-x2[k])
    break
  end
  let k = k + 1
end

let srf1_ghz = srf1_hz/1e9
let srf2_ghz = srf2_hz/1e9
echo "srf1_ghz = $&srf1_ghz"
echo "srf2_ghz = $&srf2_ghz"
.endc
.end

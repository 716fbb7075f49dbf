uwb_lna kick testbench: a short current pulse into D5 and then into Z, 50 ohm at both ports
* Each kick is 1 mA for 40 ps with 10 ps edges, from the operating point. The ringing is
* measured in two windows of five periods of 5.6 GHz (178.57 ps), the early one from one to six
* periods after the kick and the late one from 41 to 46 periods after it. D5 is kicked at
* 0.2 ns and Z at 10.2 ns, when D5's ringing has long been measured.

Xdut RFIN RFOUT VDD VSS uwb_lna
Vsupply VDD 0 {vdd}
Vground VSS 0 dc 0
Rport1 RFIN 0 50
Rport2 RFOUT 0 50
Ikick_d5 xdut.D5 0 dc 0 pulse(0 1m 0.2n 10p 10p 40p 1)
Ikick_z xdut.Z 0 dc 0 pulse(0 1m 10.2n 10p 10p 40p 1)

.control
tran 2p 20n 0 2p

* windows from the end of each kick, 0.26 ns
meas tran d5_early_pp pp v(xdut.d5) from=0.43857n to=1.33143n
meas tran d5_late_pp pp v(xdut.d5) from=7.58143n to=8.47429n
meas tran z_early_pp pp v(xdut.z) from=10.43857n to=11.33143n
meas tran z_late_pp pp v(xdut.z) from=17.58143n to=18.47429n

echo d5_early_pp = $&d5_early_pp
echo d5_late_pp = $&d5_late_pp
echo z_early_pp = $&z_early_pp
echo z_late_pp = $&z_late_pp
.endc
.end

trap_2g4 prediction bench: M1 in triode, C1 and L1 as a shunt branch between two 50 ohm ports
* M1's drain and source share the line, so its channel sits at 0 V through the ports and
* Cgs1 + Cgd1 lie beside C1. L1 returns the gate to VDD, which biases it and grounds it in AC.

Vdd vdd 0 {vdd}
Vp1 line 0 dc 0 ac 1 portnum 1 z0 50
Vp2 line 0 dc 0 ac 0 portnum 2 z0 50

XM1 line gate line 0 sg13_lv_nmos w={m1_w} l={m1_l} ng={m1_ng}
XC1 line gate cap_cmim w={c1_w} l={c1_l}
XL1 gate vdd 0 inductor2 w={l1_w} s={l1_s} d={l1_d} nr_r={l1_nr}

.control
op
let vgs_m1 = v(gate) - v(line)
let vds_m1 = v(line) - v(line)
echo vgs_m1 = $&vgs_m1
echo vds_m1 = $&vds_m1
sp lin 3601 1.2e9 4.8e9
let s21db = db(s_2_1)
set wr_singlescale
set wr_vecnames=false
wrdata s21.txt s21db
.endc
.end

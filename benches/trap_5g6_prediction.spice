trap_5g6 prediction bench: M2 in weak inversion, C2 and L2 as a shunt branch between two 50 ohm ports
* M2's drain is the trap node, so Cgd2 and Cdb2 lie beside C2. The line is DC-blocked at both
* ports and fed from a stiff divider, so that M2's drain current drops only millivolts on the way.

Vdd vdd 0 {vdd}
Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 0 portnum 2 z0 50
XCblock1 port1 line cap_cmim w=60u l=60u
XCblock2 line port2 cap_cmim w=60u l=60u

* drain bias at half of VDD
XRdrain_top vdd drain_bias 0 rppd w=2u l=1.5u
XRdrain_bottom drain_bias 0 0 rppd w=2u l=1.5u
XCdrain drain_bias 0 cap_cmim w=82u l=82u
XRfeed drain_bias line 0 rppd w=2u l=1.5u

* gate bias at a quarter of VDD
XRgate_top vdd gate_bias 0 rppd w=1u l=12u
XRgate_bottom gate_bias 0 0 rppd w=1u l=4u
XCgate gate_bias 0 cap_cmim w=82u l=82u

XL2 trap line 0 inductor2 w={l2_w} s={l2_s} d={l2_d} nr_r={l2_nr}
XC2 trap 0 cap_cmim w={c2_w} l={c2_l}
XM2 trap gate_bias 0 0 sg13_lv_nmos w={m2_w} l={m2_l} ng={m2_ng}

.control
op
let vgs_m2 = v(gate_bias)
let vds_m2 = v(trap)
echo vgs_m2 = $&vgs_m2
echo vds_m2 = $&vds_m2
sp lin 3601 2.8e9 11.2e9
let s21db = db(s_2_1)
set wr_singlescale
set wr_vecnames=false
wrdata s21.txt s21db
.endc
.end

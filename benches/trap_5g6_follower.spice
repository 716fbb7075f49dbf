trap_5g6 follower bench: L2 from the buffer's drain to M2's gate, C2, M2 a source follower with Cs at its source and a mirrored sink
* trap_in stands for the buffer's drain, at vdd less the buffer's drop in DC. The sink's gate follows
* the constant-gm reference when use_constant is 1 and an rppd reference when it is 0, through two
* gains that the second analysis turns to zero, so that the passive branch keeps every mismatch
* value that the first drew. The sink and the rppd reference's diode are fingers of the copy device.

.csparam notch={notch}

Vdd vdd 0 {vdd}
Vdrive trap_in 0 dc {vdd - drop} ac 1

XL2 trap_in gate2 0 inductor2 w={l2_w} s={l2_s} d={l2_d} nr_r={l2_nr}
.if (c2_w > 0)
XC2 gate2 0 cap_cmim w={c2_w} l={c2_l}
.endif
XM2 vdd gate2 source2 0 sg13_lv_nmos w={m2_w} l={m2_l} ng={m2_ng}
XCs source2 0 cap_cmim w={cs_w} l={cs_l}

* the two references
Xreference vdd 0 constant_bias mirror constant_gm
Vrppd vdd rppd_top 0
XRrppd rppd_top rppd_bias 0 rppd w={rppd_w} l={rppd_l}
XMrppd rppd_bias rppd_bias 0 0 sg13_lv_nmos w={rppd_diode_w} l={copy_l} ng={rppd_diode_ng}
Econstant sink_gate middle constant_bias 0 {use_constant}
Erppd middle 0 rppd_bias 0 {1 - use_constant}
Vsink source2 sink_drain 0
XMsink sink_drain sink_gate 0 0 sg13_lv_nmos w={sink_w} l={copy_l} ng={sink_ng}

.control
op
let i_bias_ua = i(Vsink)*1e6
let i_reference_ua = i(Vrppd)*1e6
let vgs_m2 = v(gate2) - v(source2)
let vds_m2 = v(vdd) - v(source2)
let vds_sink = v(sink_drain)
echo i_bias_ua = $&i_bias_ua
echo i_reference_ua = $&i_reference_ua
echo vgs_m2 = $&vgs_m2
echo vds_m2 = $&vds_m2
echo vds_sink = $&vds_sink

* the branch's impedance with the sink on, and its inductance from the slope of x at resonance
ac lin 601 4e9 7e9
let z = 1/(-i(Vdrive))
let r = real(z)
let x = imag(z)
let slope = deriv(x)
meas ac r_trap_ohm find r at=$&notch
meas ac x_trap_ohm find x at=$&notch
meas ac f_resonance when x=0 rise=1
meas ac slope_resonance find slope when x=0 rise=1
let f_resonance_ghz = f_resonance/1e9
let l_trap_nh = slope_resonance/(4*pi)*1e9
echo f_resonance_ghz = $&f_resonance_ghz
echo l_trap_nh = $&l_trap_nh

* the same with the sink off
alter Econstant gain=0
alter Erppd gain=0
op
let i_passive_ua = i(Vsink)*1e6
echo i_passive_ua = $&i_passive_ua
ac lin 601 4e9 7e9
let z = 1/(-i(Vdrive))
let r = real(z)
let x = imag(z)
meas ac r_passive_ohm find r at=$&notch
meas ac x_passive_ohm find x at=$&notch
meas ac f_passive when x=0 rise=1
let f_passive_ghz = f_passive/1e9
echo f_passive_ghz = $&f_passive_ghz
.endc
.end

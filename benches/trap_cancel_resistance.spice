trap_5g6 loss-cancellation bench: L2 to C2 and the source follower M2, Cs and a mirrored sink at its source
* trap_in stands for the node that the trap hangs from, at VDD in DC. The sink's gate follows the
* reference through Esink, so that the second analysis turns the sink off with alter and keeps
* every mismatch value that the first drew.

.csparam notch={notch}

Vdd vdd 0 {vdd}
Vdrive trap_in 0 dc {vdd} ac 1

XL2 trap_in gate2 0 inductor2 w={l2_w} s={l2_s} d={l2_d} nr_r={l2_nr}
.if (c2_w > 0)
XC2 gate2 0 cap_cmim w={c2_w} l={c2_l}
.endif
XM2 vdd gate2 source2 0 sg13_lv_nmos w={m2_w} l={m2_l} ng={m2_ng}
XCs source2 0 cap_cmim w={cs_w} l={cs_l}

* reference and sink
Vreference vdd reference_top 0
XRreference reference_top bias 0 rppd w={reference_w} l={reference_l}
XMreference bias bias 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
Esink sink_gate 0 bias 0 {sink_on}
Vsink source2 sink_drain 0
XMsink sink_drain sink_gate 0 0 sg13_lv_nmos w={sink_w} l=0.13u ng={sink_ng}

.control
op
let i_bias_ua = i(Vsink)*1e6
let i_reference_ua = i(Vreference)*1e6
let vgs_m2 = v(gate2) - v(source2)
let vds_m2 = v(vdd) - v(source2)
echo i_bias_ua = $&i_bias_ua
echo i_reference_ua = $&i_reference_ua
echo vgs_m2 = $&vgs_m2
echo vds_m2 = $&vds_m2

* the branch's impedance with the sink on
ac lin 301 4e9 7e9
let z = 1/(-i(Vdrive))
let r = real(z)
let x = imag(z)
meas ac r_trap_ohm find r at=$&notch
meas ac x_trap_ohm find x at=$&notch
meas ac f_resonance when x=0 rise=1
let f_resonance_ghz = f_resonance/1e9
echo f_resonance_ghz = $&f_resonance_ghz

* the same with the sink off
alter Esink gain=0
op
let i_passive_ua = i(Vsink)*1e6
echo i_passive_ua = $&i_passive_ua
ac lin 301 4e9 7e9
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

constant-gm reference operating point: one sink finger's current, and the unit device's gm against the set resistor
* The probe is a finger of the copy device with its drain held at its gate, so its current is
* the copy's and what one sink finger draws at the same drain voltage.

Vsupply vdd 0 {vdd}
Xreference vdd 0 bias mirror constant_gm
Eprobe probe_top 0 bias 0 1
Vprobe probe_top probe 0
XMprobe probe bias 0 0 sg13_lv_nmos w={copy_w} l={copy_l} ng=1

.control
op
let finger_ua = i(vprobe)*1e6
let unit_gm = @n.xreference.xmunit.nsg13_lv_nmos[gm]
let unit_id = @n.xreference.xmunit.nsg13_lv_nmos[ids]
let wide_id = @n.xreference.xmwide.nsg13_lv_nmos[ids]
let resistor_ohm = v(xreference.set)/wide_id
let supply_ua = -i(vsupply)*1e6
let bias_v = v(bias)
let unit_ua = unit_id*1e6
let wide_ua = wide_id*1e6
let unit_gm_us = unit_gm*1e6
echo finger_ua = $&finger_ua
echo unit_ua = $&unit_ua
echo wide_ua = $&wide_ua
echo unit_gm_us = $&unit_gm_us
echo resistor_ohm = $&resistor_ohm
echo supply_ua = $&supply_ua
echo bias_v = $&bias_v
.endc
.end

constant-gm reference start-up: the supply ramps from 0 V, and one sink finger's current settles
* The probe is a finger of the copy device with its drain held at its gate, so its current is
* the copy's. The settling time is the first sample after the last one more than 1% from the
* final current.

* the control block reads the times through .csparam
.csparam ramp={ramp}
.csparam step={step}
.csparam stop={stop}

Vsupply vdd 0 pwl(0 0 {ramp} {vdd})
Xreference vdd 0 bias mirror constant_gm
Eprobe probe_top 0 bias 0 1
Vprobe probe_top probe 0
XMprobe probe bias 0 0 sg13_lv_nmos w={copy_w} l={copy_l} ng=1

.control
tran $&step $&stop
let copy = i(vprobe)
let count = length(copy)
let final = copy[count - 1]
let outside = abs(copy - final) gt 0.01*abs(final)
let index = vector(count)
let last = vecmax(outside*index)
let next = last + 1
let settle_us = time[next]*1e6
let final_ua = final*1e6
let ramp_us = ramp*1e6
echo final_ua = $&final_ua
echo settle_us = $&settle_us
echo ramp_us = $&ramp_us
.endc
.end

bench whose response file holds three columns
Vdd vdd 0 {vdd}
Vp1 line 0 dc 0 ac 1 portnum 1 z0 50
Vp2 line 0 dc 0 ac 0 portnum 2 z0 50
R1 vdd gate_bias 3k
R2 gate_bias 0 1k
L1 line a 2.8n
C1 a 0 0.288p
.control
op
let vgs_m2 = v(gate_bias)
let vds_m2 = v(gate_bias)
echo vgs_m2 = $&vgs_m2
echo vds_m2 = $&vds_m2
sp lin 101 5.5g 5.7g
let s21db = db(s_2_1)
let s11db = db(s_1_1)
set wr_singlescale
set wr_vecnames=false
wrdata s21.txt s21db s11db
.endc
.end

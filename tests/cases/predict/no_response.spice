bench that prints its bias and writes no response
Vdd vdd 0 {vdd}
R1 vdd gate_bias 3k
R2 gate_bias 0 1k
.control
op
let vgs_m2 = v(gate_bias)
let vds_m2 = v(gate_bias)
echo vgs_m2 = $&vgs_m2
echo vds_m2 = $&vds_m2
.endc
.end

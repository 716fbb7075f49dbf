bench that prints r_trap_ohm as nan
.csparam notch={notch}
Vdd vdd 0 {vdd}
R1 vdd bias 3k
R2 bias 0 1k
.control
op
echo r_trap_ohm = nan
echo x_trap_ohm = 1.0
echo r_passive_ohm = 5.0
echo x_passive_ohm = 1.0
echo i_bias_ua = 60.0
echo i_passive_ua = 0.0
echo i_reference_ua = 200.0
echo f_resonance_ghz = 5.3
echo f_passive_ghz = 5.3
echo vgs_m2 = 0.38
echo vds_m2 = 0.38
.endc
.end

.include ../design/uwb_lna.sizes.spice

* constant-gm reference
.subckt constant_gm VDD VSS bias mirror
XMmirror mirror mirror VDD VDD sg13_lv_pmos w={gm_mirror_w} l={gm_mirror_l} ng={gm_mirror_ng}
XMmirror_out unit mirror VDD VDD sg13_lv_pmos w={gm_mirror_w} l={gm_mirror_l} ng={gm_mirror_ng}
XMmirror_copy bias mirror VDD VDD sg13_lv_pmos w={gm_mirror_w} l={gm_mirror_l} ng={gm_mirror_ng}
XMunit unit unit VSS VSS sg13_lv_nmos w={gm_unit_w} l={gm_unit_l} ng={gm_unit_ng}
XMwide mirror unit set VSS sg13_lv_nmos w={gm_wide_w} l={gm_wide_l} ng={gm_wide_ng}
XRset set VSS VSS rppd w={gm_set_w} l={gm_set_l}

* start-up
XMpull start VSS VDD VDD sg13_lv_pmos w={gm_pull_w} l={gm_pull_l} ng={gm_pull_ng}
XMsense start unit VSS VSS sg13_lv_nmos w={gm_sense_w} l={gm_sense_l} ng={gm_sense_ng}
XMkick mirror start VSS VSS sg13_lv_nmos w={gm_kick_w} l={gm_kick_l} ng={gm_kick_ng}

* bias output
XMcopy bias bias VSS VSS sg13_lv_nmos w={gm_copy_w} l={gm_copy_l} ng={gm_copy_ng}
.ends constant_gm

.subckt uwb_lna RFIN RFOUT VDD VSS

* stage bias
Xreference VDD VSS trap_bias mirror constant_gm
XMstage_copy bias mirror VDD VDD sg13_lv_pmos w={stage_copy_w} l={stage_copy_l} ng={stage_copy_ng}
XMref bias bias VSS VSS sg13_lv_nmos w={reference_w} l={reference_l} ng={reference_ng}
XCbias bias VSS cap_cmim w={decouple_w} l={decouple_l}

* input match
XC3 RFIN input cap_cmim w={block_w} l={block_l}
XL3 input X VSS inductor2 w={l3_w} s={l3_s} d={l3_d} nr_r={l3_nr_r}
XRx X VSS VSS rppd w={rx_w} l={rx_l}
XRy Y VSS VSS rppd w={ry_w} l={ry_l}

* triode front end and 2.4 GHz trap
XM1 Y G X VSS sg13_lv_nmos w={m1_w} l={m1_l} ng={m1_ng}
XC1 X G cap_cmim w={c1_w} l={c1_l}
XL1 G VDD VSS inductor2 w={l1_w} s={l1_s} d={l1_d} nr_r={l1_nr_r}

* noise-cancelling pair
XCx X gate4 cap_cmim w={block_w} l={block_l}
XCy Y gate3 cap_cmim w={block_w} l={block_l}
XRbias4 bias gate4 VSS rppd w={rbias_w} l={rbias_l}
XRbias3 bias gate3 VSS rppd w={rbias_w} l={rbias_l}
XM4 Z gate4 VSS VSS sg13_lv_nmos w={m4_w} l={m4_l} ng={m4_ng}
XM3 Z gate3 VSS VSS sg13_lv_nmos w={m3_w} l={m3_l} ng={m3_ng}
XCf Z feedback cap_cmim w={block_w} l={block_l}
XRf feedback Y VSS rppd w={rf_w} l={rf_l}

* The pair's supply S5 is the buffer's source, held at AC ground by the stack MIMs, so the
* buffer's current flows through the pair. M5's gate sits at VDD.
XL5 S5 Z VSS inductor2 w={l5_w} s={l5_s} d={l5_d} nr_r={l5_nr_r}
XRz S5 Z VSS rppd w={rz_w} l={rz_l}
XCstack_1 S5 VSS cap_cmim w={stack_w} l={stack_l}
XCstack_2 S5 VSS cap_cmim w={stack_w} l={stack_l}
XCstack_3 S5 VSS cap_cmim w={stack_w} l={stack_l}

* buffer
XCz Z gate5 cap_cmim w={block_w} l={block_l}
XRbias5 VDD gate5 VSS rppd w={rbias_w} l={rbias_l}
XM5 D5 gate5 S5 VSS sg13_lv_nmos w={m5_w} l={m5_l} ng={m5_ng}
XLd VDD D5 VSS inductor2 w={ld_w} s={ld_s} d={ld_d} nr_r={ld_nr_r}
XCd D5 VSS cap_cmim w={cd_w} l={cd_l}
XL8 D5 output VSS inductor2 w={l8_w} s={l8_s} d={l8_d} nr_r={l8_nr_r}
XCout output RFOUT cap_cmim w={cout_w} l={cout_l}

* 5.6 GHz trap, its loss cancelled by the follower M2 whose sink the reference mirrors
XL2 D5 trap VSS inductor2 w={l2_w} s={l2_s} d={l2_d} nr_r={l2_nr_r}
XC2 trap VSS cap_cmim w={c2_w} l={c2_l}
XM2 VDD trap source2 VSS sg13_lv_nmos w={m2_w} l={m2_l} ng={m2_ng}
XCs source2 VSS cap_cmim w={cs_w} l={cs_l}
XMsink source2 trap_bias VSS VSS sg13_lv_nmos w={sink_w} l={sink_l} ng={sink_ng}
.ends uwb_lna

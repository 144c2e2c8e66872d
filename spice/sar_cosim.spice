* SAR controller in Icarus through d_cosim, with bridges and standard-cell output buffers
.subckt sar_cosim VDDD VSS CLK RST_N CMP CAL_EN STROBE DONE CODE4 CODE3 CODE2 CODE1 CODE0

* input bridges
* One threshold at mid-supply, because X between two thresholds makes false clock and reset edges.
ain [CLK RST_N CMP] [clk_d rst_n_d cmp_d] bridge_in
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* logic
* Icarus sees no falling edge on rst_n at time zero, so the reset state is loaded at the first rising CLK edge
* while RST_N is low, and every output reads low until then.
asar [clk_d rst_n_d cmp_d] [cal_en_d strobe_d done_d code4_d code3_d code2_d code1_d code0_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl.vvp"] delay=50p

* output bridges
aout [cal_en_d strobe_d done_d code4_d code3_d code2_d code1_d code0_d] [cal_en_a strobe_a done_a code4_a code3_a code2_a code1_a code0_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

* output buffers
xbuf_cal_en CAL_EN cal_en_a VDDD VSS sg13g2_buf_1
xbuf_strobe STROBE strobe_a VDDD VSS sg13g2_buf_1
xbuf_done DONE done_a VDDD VSS sg13g2_buf_1
xbuf_code4 CODE4 code4_a VDDD VSS sg13g2_buf_1
xbuf_code3 CODE3 code3_a VDDD VSS sg13g2_buf_1
xbuf_code2 CODE2 code2_a VDDD VSS sg13g2_buf_1
xbuf_code1 CODE1 code1_a VDDD VSS sg13g2_buf_1
xbuf_code0 CODE0 code0_a VDDD VSS sg13g2_buf_1

.ends sar_cosim

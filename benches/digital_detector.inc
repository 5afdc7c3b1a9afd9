* cal_ctrl in d_cosim (detector_tb) with its bridges to the detector's pins

.model cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/detector_tb.vvp"]

acal [hold_d]
+ [det_en_d kick_d code0_d code1_d code2_d code3_d code4_d cal_done_d
+ interval0_d interval1_d interval2_d interval3_d interval4_d interval5_d interval6_d interval7_d
+ interval8_d interval9_d interval10_d interval11_d interval12_d interval13_d interval14_d interval15_d
+ det_code0_d det_code1_d det_code2_d det_code3_d det_code4_d] cal_cosim

* XSPICE bridges default to 1 ns, so every delay is given here
.model dac_cmos dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p
.model adc_cmos adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

adac_detector [det_en_d kick_d code0_d code1_d code2_d code3_d code4_d cal_done_d]
+ [det_en_s kick_s code0_s code1_s code2_s code3_s code4_s cal_done_s] dac_cmos

* source impedance
Rdet_en det_en_s DET_EN 1k
Rkick kick_s KICK 1k
Rcode0 code0_s CODE0 1k
Rcode1 code1_s CODE1 1k
Rcode2 code2_s CODE2 1k
Rcode3 code3_s CODE3 1k
Rcode4 code4_s CODE4 1k
Rcal_done cal_done_s CAL_DONE 1k

aadc_hold [HOLD] [hold_d] adc_cmos

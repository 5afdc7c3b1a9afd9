* host and cal_ctrl in d_cosim (macro_tb) with their bridges to the analog top's pins

* d_cosim cannot step Icarus back when ngspice rejects a time step, so every output leaves it
* 20 ns (one clock period) late and the transient's largest step is kept below that: then no step
* ever has to be cut short behind Icarus. The whole digital side thus runs one period behind the
* analog, and HOLD is sampled 220 ns after the analog kick release instead of 240 ns.
.model macro_cosim d_cosim simulation="ivlng" delay=20n sim_args=["$ROOT/build/cosim/macro_tb.vvp"]

amacro [q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d q12_d q13_d q14_d q15_d hold_d]
+ [clk_d en_d addr0_d addr1_d addr2_d addr3_d we_d re_d ref_d
+ d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d
+ det_en_d kick_d code0_d code1_d code2_d code3_d code4_d
+ strobe_d cal_done_d done_d
+ interval0_d interval1_d interval2_d interval3_d interval4_d interval5_d interval6_d interval7_d
+ interval8_d interval9_d interval10_d interval11_d interval12_d interval13_d interval14_d interval15_d
+ det_code0_d det_code1_d det_code2_d det_code3_d det_code4_d
+ errors0_d errors1_d errors2_d errors3_d errors4_d errors5_d errors6_d errors7_d errors8_d errors9_d] macro_cosim

* XSPICE bridges default to 1 ns, so every delay is given here
.model dac_cmos dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p
.model adc_cmos adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* toward the analog top
adac_top [clk_d en_d addr0_d addr1_d addr2_d addr3_d we_d re_d ref_d
+ d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d
+ det_en_d kick_d code0_d code1_d code2_d code3_d code4_d]
+ [clk_s en_s addr0_s addr1_s addr2_s addr3_s we_s re_s ref_s
+ d0_s d1_s d2_s d3_s d4_s d5_s d6_s d7_s d8_s d9_s d10_s d11_s d12_s d13_s d14_s d15_s
+ det_en_s kick_s code0_s code1_s code2_s code3_s code4_s] dac_cmos

* source impedance
Rclk clk_s CLK 1k
Ren en_s EN 1k
Raddr0 addr0_s ADDR0 1k
Raddr1 addr1_s ADDR1 1k
Raddr2 addr2_s ADDR2 1k
Raddr3 addr3_s ADDR3 1k
Rwe we_s WE 1k
Rre re_s RE 1k
Rref ref_s REF 1k
Rd0 d0_s D0 1k
Rd1 d1_s D1 1k
Rd2 d2_s D2 1k
Rd3 d3_s D3 1k
Rd4 d4_s D4 1k
Rd5 d5_s D5 1k
Rd6 d6_s D6 1k
Rd7 d7_s D7 1k
Rd8 d8_s D8 1k
Rd9 d9_s D9 1k
Rd10 d10_s D10 1k
Rd11 d11_s D11 1k
Rd12 d12_s D12 1k
Rd13 d13_s D13 1k
Rd14 d14_s D14 1k
Rd15 d15_s D15 1k
Rdet_en det_en_s DET_EN 1k
Rkick kick_s KICK 1k
Rcode0 code0_s CODE0 1k
Rcode1 code1_s CODE1 1k
Rcode2 code2_s CODE2 1k
Rcode3 code3_s CODE3 1k
Rcode4 code4_s CODE4 1k

* bench-only nodes, read by the measurements
adac_bench [strobe_d cal_done_d done_d] [strobe_s cal_done_s done_s] dac_cmos
Rstrobe strobe_s STROBE 1k
Rcal_done cal_done_s CAL_DONE 1k
Rdone done_s DONE 1k

* back from the analog top's output buffers
aadc_top [Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 HOLD]
+ [q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d q12_d q13_d q14_d q15_d hold_d] adc_cmos

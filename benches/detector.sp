* detector: calibration of the process detector by cal_ctrl in Icarus
* The detector has its own supply source, so its current at each decision can be read. The
* decision instants follow detector_tb's fixed reset (release at 25 ns, first edge at 30 ns): trial k
* releases its kick at 330 + 300 k ns and HOLD is sampled at 570 + 300 k ns.

Vsup VDD 0 {vdd}
Vdet VDD_DET 0 {vdd}

.include ../circuits/detector.sp
.include digital_detector.inc

* input buffers, as in the macro's top
Xin_det_en DET_EN 0 0 VDD VDD det_en_i sky130_fd_sc_hd__buf_2
Xin_kick KICK 0 0 VDD VDD kick_i sky130_fd_sc_hd__buf_2
Xin_code0 CODE0 0 0 VDD VDD code0_i sky130_fd_sc_hd__buf_2
Xin_code1 CODE1 0 0 VDD VDD code1_i sky130_fd_sc_hd__buf_2
Xin_code2 CODE2 0 0 VDD VDD code2_i sky130_fd_sc_hd__buf_2
Xin_code3 CODE3 0 0 VDD VDD code3_i sky130_fd_sc_hd__buf_2
Xin_code4 CODE4 0 0 VDD VDD code4_i sky130_fd_sc_hd__buf_2

* estimated wire loads
Cw_det_en det_en_i 0 6f
Cw_kick kick_i 0 4f
Cw_code0 code0_i 0 4f
Cw_code1 code1_i 0 4f
Cw_code2 code2_i 0 4f
Cw_code3 code3_i 0 4f
Cw_code4 code4_i 0 4f
Cw_hold hold_i 0 4f

Xdet det_en_i kick_i code0_i code1_i code2_i code3_i code4_i hold_i VDD_DET 0 detector

* HOLD drives one kit buffer
Xout_hold hold_i 0 0 VDD VDD HOLD sky130_fd_sc_hd__buf_2

* d_cosim starts once, so the deck runs exactly one transient
.control
save v(HOLD) v(CAL_DONE) v(VDD) i(Vdet)
tran 0.1n 2.4u

meas tran supply find v(VDD) at=565n
meas tran cal_done_at when v(CAL_DONE)=supply/2 rise=1
meas tran hold0 find v(HOLD) at=569n
meas tran hold1 find v(HOLD) at=869n
meas tran hold2 find v(HOLD) at=1169n
meas tran hold3 find v(HOLD) at=1469n
meas tran hold4 find v(HOLD) at=1769n
meas tran current0 find i(Vdet) at=565n
meas tran current1 find i(Vdet) at=865n
meas tran current2 find i(Vdet) at=1165n
meas tran current3 find i(Vdet) at=1465n
meas tran current4 find i(Vdet) at=1765n
meas tran off_current avg i(Vdet) from=2.2u to=2.4u

* detector current at the decision of the last trial that held, if any did
let held = 0
let decision_current = 0
if hold0 > supply/2
  let held = 1
  let decision_current = current0
end
if hold1 > supply/2
  let held = 1
  let decision_current = current1
end
if hold2 > supply/2
  let held = 1
  let decision_current = current2
end
if hold3 > supply/2
  let held = 1
  let decision_current = current3
end
if hold4 > supply/2
  let held = 1
  let decision_current = current4
end
if held > 0
  let held_current_ua = -decision_current * 1e6
  print held_current_ua
end
let cal_done_ns = cal_done_at * 1e9
let det_off_current_na = -off_current * 1e9
print cal_done_ns det_off_current_na
.endc

.end

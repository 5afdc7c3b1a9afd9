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
* The largest step stays below d_cosim's 1 ns output delay, so that no step has to be cut short
* behind Icarus (doc/notes/cosim_time_reversal.md). Without it ngspice holds every step to 0.1 ns.
.control
save v(HOLD) v(CAL_DONE) v(VDD) i(Vdet)
tran 0.1n 4u 0 0.9n

* Every measure starts from a value it can never take, and the bench prints
* nothing when one stays unset or the run ends early. No vector may take a node's
* name (hold), because v(hold) would then read the vector.
set failed = 0
let tend = time[length(time) - 1]
let supply = -1
let cal_done_at = -1
let off_current = 1
meas tran supply find v(VDD) at=565n
meas tran cal_done_at when v(CAL_DONE)=supply/2 rise=1
meas tran off_current avg i(Vdet) from=3.6u to=4u
if tend < 3.999u | supply < 1 | cal_done_at < 0 | off_current > 0.5
  set failed = 1
end

* detector current at the decision of the last trial that held, if any did
let held = 0
let decision_current = 0
foreach trial 0 1 2 3 4
  let tsample = 569e-9 + $trial * 300e-9
  let tcurrent = 565e-9 + $trial * 300e-9
  set tsample = "$&tsample"
  set tcurrent = "$&tcurrent"
  let hold_level = -1
  let trial_current = 1
  meas tran hold_level find v(HOLD) at=$tsample
  meas tran trial_current find i(Vdet) at=$tcurrent
  if hold_level < 0 | trial_current > 0.5
    set failed = 1
  end
  if hold_level > supply / 2
    let held = 1
    let decision_current = trial_current
  end
end

if $failed = 0
  if held > 0
    let held_current_ua = -decision_current * 1e6
    print held_current_ua
  end
  let cal_done_ns = cal_done_at * 1e9
  let det_off_current_na = -off_current * 1e9
  print cal_done_ns det_off_current_na
else
  echo detector: no figures, because the run ended early or a measure failed
end
.endc

.end

* cosim smoke: cal_ctrl in Icarus against a stand-in loop of kit cells
* The stand-in is harness test gear, not IP. It holds for codes up to 18 and decays above, so a
* working harness sees trials 16 and 18 hold and 24, 20 and 19 decay, and ends on code 18 after
* 91 cycles.

Vsup VDD 0 {vdd}

.include digital_detector.inc

* stand-in loop: a kick charges it, and it keeps its charge only at codes up to 18 while enabled
Xlow CODE1 CODE0 CODE2 0 0 VDD VDD low_over sky130_fd_sc_hd__a21o_1
Xkeep low_over CODE3 CODE4 0 0 VDD VDD keep sky130_fd_sc_hd__o21ai_1
Xdrive keep DET_EN KICK 0 0 VDD VDD drive sky130_fd_sc_hd__a21o_1
* about 36 kOhm and 0.8 pF, so a released loop decays in tens of ns, well inside the 240 ns window
XRloop drive loop 0 sky130_fd_pr__res_high_po w=0.35 l=35
XCloop loop 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xhold loop 0 0 VDD VDD HOLD sky130_fd_sc_hd__buf_2

.save v(CAL_DONE)
.tran 0.1n 2.2u

.meas tran cal_done_at when v(CAL_DONE)={vdd/2} rise=1
.meas tran cal_done_ns param='cal_done_at*1e9'

.end

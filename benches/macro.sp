* macro: whole rasp-keeper at transistor level, calibration and checkerboard with the calibrated refresh
* The host (benches/host.sv) and cal_ctrl run in Icarus through d_cosim. The host stops CLK, parked
* low right after the last write, for the calibrated interval between write, refresh and read.

Vsup VDD 0 {vdd}

* sense reference from the SoC: 200 mV below VDD through its source impedance
Vref_src vref_s 0 {vdd - 0.2}
Rref_src vref_s VREF 2k

.include ../circuits/rasp_keeper.sp
.include digital_macro.inc

xtop CLK EN ADDR0 ADDR1 ADDR2 ADDR3 WE RE REF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DET_EN KICK CODE0 CODE1 CODE2 CODE3 CODE4 VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ HOLD VDD 0 rasp_keeper

* d_cosim starts once, so the deck runs exactly one transient. It stops when the host is done; the
* hold length is not known before calibration, so the end time is only a bound.
.control
save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
save v(STROBE) v(DONE) v(xtop.xmem.xsense0.vref_column)
save v(xtop.xmem.rbl0) v(xtop.xmem.rbl1) v(xtop.xmem.rbl2) v(xtop.xmem.rbl3)
save v(xtop.xmem.rbl4) v(xtop.xmem.rbl5) v(xtop.xmem.rbl6) v(xtop.xmem.rbl7)
save v(xtop.xmem.rbl8) v(xtop.xmem.rbl9) v(xtop.xmem.rbl10) v(xtop.xmem.rbl11)
save v(xtop.xmem.rbl12) v(xtop.xmem.rbl13) v(xtop.xmem.rbl14) v(xtop.xmem.rbl15)
save v(xtop.xmem.sae)
* At xtrtol 3 and 4 the GO_READ and GO_WRITE flops flipped by themselves, about 5 ns into
* a write window, in five of six sf runs (doc/notes/command-flop-flips.md).
set xtrtol=2
stop when v(DONE) > 0.5
tran 1n 4m 0 200n

meas tran done_at when v(DONE)=0.5 rise=1
let sim_end_us = done_at * 1e6
print sim_end_us

wrdata macro_q.txt v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(STROBE)
wrdata macro_rbl.txt v(xtop.xmem.rbl0) v(xtop.xmem.rbl1) v(xtop.xmem.rbl2) v(xtop.xmem.rbl3) v(xtop.xmem.rbl4) v(xtop.xmem.rbl5) v(xtop.xmem.rbl6) v(xtop.xmem.rbl7) v(xtop.xmem.rbl8) v(xtop.xmem.rbl9) v(xtop.xmem.rbl10) v(xtop.xmem.rbl11) v(xtop.xmem.rbl12) v(xtop.xmem.rbl13) v(xtop.xmem.rbl14) v(xtop.xmem.rbl15) v(xtop.xmem.xsense0.vref_column) v(xtop.xmem.sae)
.endc

* ctrl_timing: input registers and the self-timed read, write and refresh sequence

.subckt ctrl_timing CLK EN WE RE REF ADDR0 ADDR1 ADDR2 ADDR3 SWUNG A0 A1 A2 A3
+ PRE_N GO_READ RWL_EN SAE WWL_EN WBL_EN_D WBL_EN_R WBL_REP WCLK WCLK_N VDD VSS
* input registers
Xreg_en CLK EN VSS VSS VDD VDD EN_Q sky130_fd_sc_hd__dfxtp_1
Xreg_we CLK WE VSS VSS VDD VDD WE_Q sky130_fd_sc_hd__dfxtp_1
Xreg_re CLK RE VSS VSS VDD VDD RE_Q sky130_fd_sc_hd__dfxtp_1
Xreg_ref CLK REF VSS VSS VDD VDD REF_Q sky130_fd_sc_hd__dfxtp_1
Xreg_a0 CLK ADDR0 VSS VSS VDD VDD A0 sky130_fd_sc_hd__dfxtp_1
Xreg_a1 CLK ADDR1 VSS VSS VDD VDD A1 sky130_fd_sc_hd__dfxtp_1
Xreg_a2 CLK ADDR2 VSS VSS VDD VDD A2 sky130_fd_sc_hd__dfxtp_1
Xreg_a3 CLK ADDR3 VSS VSS VDD VDD A3 sky130_fd_sc_hd__dfxtp_1

* write data clock
* CLK passes only in write cycles, so the sixteen data latches stay still through refreshes
* and reads. WCLK_N comes straight from the nand, one gate after CLK, because the latches close
* on it and the D pins may change 1 ns after the edge.
Xwrite_enable WE CLK VSS VSS VDD VDD WE_HELD sky130_fd_sc_hd__dlxtn_1
Xwrite_clock_n CLK WE_HELD VSS VSS VDD VDD WCLK_N sky130_fd_sc_hd__nand2_2
Xwrite_clock WCLK_N VSS VSS VDD VDD WCLK sky130_fd_sc_hd__inv_2

* cycle start
* START is set by the clock edge and cleared by the sequence itself, so every
* access ends on time whatever CLK does after its rising edge.
Xstart CLK VDD DONE_N VSS VSS VDD VDD START sky130_fd_sc_hd__dfrtp_1

* command decode
Xread_cmd RE_Q REF_Q VSS VSS VDD VDD READ_CMD sky130_fd_sc_hd__or2_1
Xgo_read START EN_Q READ_CMD VSS VSS VDD VDD GO_READ sky130_fd_sc_hd__and3_1
Xgo_write START EN_Q WE_Q VSS VSS VDD VDD GO_WRITE sky130_fd_sc_hd__and3_1
Xany_cmd WE_Q READ_CMD VSS VSS VDD VDD ANY_CMD sky130_fd_sc_hd__or2_1
Xvalid ANY_CMD EN_Q VSS VSS VDD VDD VALID sky130_fd_sc_hd__and2_1
Xidle VALID START VSS VSS VDD VDD IDLE sky130_fd_sc_hd__nor2b_1

* read: precharge off, RWL on until the replica bitline has crossed VREF, then SAE
Xprecharge_off GO_READ VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_2

* SAE fires at the falling CLK edge at the latest, so a read of a row whose replica
* cell holds no 1 (never written, or held past its retention) still ends.
Xclk_n CLK VSS VSS VDD VDD CLK_N sky130_fd_sc_hd__inv_1
Xlate GO_READ CLK_N VSS VSS VDD VDD LATE sky130_fd_sc_hd__and2_1

* Hold SENSED until the read ends. Once their RWL is back at VDD, the replica cells pull
* RBL_REP back up, which would otherwise end SWUNG. SAE is two inverting stages from
* SWUNG, because a boosted 1 falls about 1 V/ns at ss and every gate adds swing.
Xsensed_hold SENSED GO_READ SWUNG LATE VSS VSS VDD VDD SENSED_N sky130_fd_sc_hd__a211oi_2
Xsensed SENSED_N VSS VSS VDD VDD SENSED sky130_fd_sc_hd__inv_1
Xrwl_en GO_READ SENSED_N VSS VSS VDD VDD RWL_EN sky130_fd_sc_hd__and2_1
Xsae SENSED_N VSS VSS VDD VDD SAE sky130_fd_sc_hd__inv_4
Xsae_delay SAE VSS VSS VDD VDD SENSED_LATE sky130_fd_sc_hd__dlygate4sd1_1
Xread_done SENSED_LATE RE_Q VSS VSS VDD VDD READ_DONE sky130_fd_sc_hd__and2_1
Xwriteback SENSED_LATE REF_Q GO_READ VSS VSS VDD VDD WRITEBACK sky130_fd_sc_hd__and3_1

* write window
* WWL closes first and WBL returns to 0 V one delay later, so a written 1 is
* never pulled down through a write device that is still on.
Xwindow GO_WRITE WRITEBACK VSS VSS VDD VDD WINDOW sky130_fd_sc_hd__or2_1
* about 3 ns at tt, so that a 0 settles near the write device's threshold
Xwindow_delay1 WINDOW VSS VSS VDD VDD WINDOW_D1 sky130_fd_sc_hd__dlygate4sd3_1
Xwindow_delay2 WINDOW_D1 VSS VSS VDD VDD WINDOW_D2 sky130_fd_sc_hd__dlygate4sd3_1
Xwindow_delay3 WINDOW_D2 VSS VSS VDD VDD WINDOW_D3 sky130_fd_sc_hd__dlygate4sd3_1
Xwindow_delay4 WINDOW_D3 VSS VSS VDD VDD WINDOW_D4 sky130_fd_sc_hd__dlygate4sd3_1
Xwindow_delay5 WINDOW_D4 VSS VSS VDD VDD WINDOW_D5 sky130_fd_sc_hd__dlygate4sd3_1
Xwindow_delay6 WINDOW_D5 VSS VSS VDD VDD WINDOW_D6 sky130_fd_sc_hd__dlygate4sd3_1
Xwindow_delay7 WINDOW_D6 VSS VSS VDD VDD WINDOW_D7 sky130_fd_sc_hd__dlygate4sd3_1
Xwindow_delay8 WINDOW_D7 VSS VSS VDD VDD WINDOW_D8 sky130_fd_sc_hd__dlygate4sd3_1
Xwwl_off WINDOW_D8 WINDOW VSS VSS VDD VDD WWL_OFF sky130_fd_sc_hd__and2_1
Xwbl_delay WWL_OFF VSS VSS VDD VDD WWL_OFF_D sky130_fd_sc_hd__dlygate4sd1_1
Xwbl_off WWL_OFF_D WINDOW VSS VSS VDD VDD WBL_OFF sky130_fd_sc_hd__and2_1
Xwwl_en WWL_OFF WINDOW VSS VSS VDD VDD WWL_EN sky130_fd_sc_hd__nor2b_1
Xwbl_en WBL_OFF WINDOW VSS VSS VDD VDD WBL_EN sky130_fd_sc_hd__nor2b_1
Xwbl_en_d WBL_EN WE_Q VSS VSS VDD VDD WBL_EN_D sky130_fd_sc_hd__and2_1
Xwbl_en_r WBL_EN REF_Q VSS VSS VDD VDD WBL_EN_R sky130_fd_sc_hd__and2_1

* replica write bitline: a 1 with every write and refresh of the row
Xwbl_rep WBL_EN VSS VSS VDD VDD WBL_REP sky130_fd_sc_hd__buf_2

* end of the sequence
Xdone WBL_OFF READ_DONE IDLE VSS VSS VDD VDD DONE_N sky130_fd_sc_hd__nor3_1
.ends ctrl_timing

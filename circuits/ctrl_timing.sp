* ctrl_timing: input registers and the self-timed read, write and refresh sequence

.subckt ctrl_timing CLK EN WE RE REF ADDR0 ADDR1 ADDR2 ADDR3 SWUNG A0 A1 A2 A3
+ PRE_N GO_READ RWL_EN SAE WWL_EN WBL_EN_D_N WBL_EN_R_N WBL_REP WCLK WCLK_N VDD VSS
* address registers
Xreg_a0 CLK ADDR0 VSS VSS VDD VDD A0 sky130_fd_sc_hd__dfxtp_1
Xreg_a1 CLK ADDR1 VSS VSS VDD VDD A1 sky130_fd_sc_hd__dfxtp_1
Xreg_a2 CLK ADDR2 VSS VSS VDD VDD A2 sky130_fd_sc_hd__dfxtp_1
Xreg_a3 CLK ADDR3 VSS VSS VDD VDD A3 sky130_fd_sc_hd__dfxtp_1

* command registers
* GO_READ and GO_WRITE are set by the clock edge only for an enabled command, and cleared
* by the sequence itself, so every access ends on time whatever CLK does after its rising
* edge. EN is taken unregistered because the macro's clock gate already holds it.
Xread_request RE REF EN VSS VSS VDD VDD READ_REQUEST sky130_fd_sc_hd__o21a_1
Xwrite_request WE EN VSS VSS VDD VDD WRITE_REQUEST sky130_fd_sc_hd__and2_1
* GO_READ starts the read, so its flop is a dfrtp_2: its load of five gates took 0.93 ns from the
* clock at ss behind a dfrtp_1.
Xgo_read CLK READ_REQUEST DONE_N VSS VSS VDD VDD GO_READ sky130_fd_sc_hd__dfrtp_2
Xgo_write CLK WRITE_REQUEST DONE_N VSS VSS VDD VDD GO_WRITE sky130_fd_sc_hd__dfrtp_1
Xreg_ref CLK REF VSS VSS VDD VDD REF_Q sky130_fd_sc_hd__dfxtp_1
Cread_request_wire READ_REQUEST VSS 1f
Cwrite_request_wire WRITE_REQUEST VSS 1f
Cgo_write_wire GO_WRITE VSS 4f
Cref_wire REF_Q VSS 4f

* write data clock
* CLK passes only in write cycles, so the sixteen data latches stay still through refreshes
* and reads. WCLK_N comes straight from the nand, one gate after CLK, because the latches close
* on it; D must still hold for 10 ns after the edge, as at ss they close more than 1 ns after it.
Xwrite_enable WE CLK VSS VSS VDD VDD WE_HELD sky130_fd_sc_hd__dlxtn_1
Xwrite_clock_n CLK WE_HELD VSS VSS VDD VDD WCLK_N sky130_fd_sc_hd__nand2_2
Xwrite_clock WCLK_N VSS VSS VDD VDD WCLK sky130_fd_sc_hd__inv_2

* read: precharge off, RWL on until the replica bitline has crossed its trip level, then SAE
* A buf_1 on PRE_N: the precharge pfets are 0.42 um, and the read starts from GO_READ in any case.
Xprecharge_off GO_READ VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_1

* SAE fires at the falling CLK edge at the latest, so a read of a row whose replica
* cell holds no 1 (never written, or held past its retention) still ends.
Xlate CLK GO_READ VSS VSS VDD VDD LATE sky130_fd_sc_hd__nor2b_1

* Hold SENSED until the read ends, because SWUNG falls once RWL_EN has turned the replica
* comparator off. SAE is two inverting stages from SWUNG, because a boosted 1 falls about
* 1 V/ns at ss and every gate adds swing.
Xsensed_hold SENSED GO_READ SWUNG LATE VSS VSS VDD VDD SENSED_N sky130_fd_sc_hd__a211oi_2
Xsensed SENSED_N VSS VSS VDD VDD SENSED sky130_fd_sc_hd__inv_1
Xrwl_en GO_READ SENSED_N VSS VSS VDD VDD RWL_EN sky130_fd_sc_hd__and2_2
Xsae SENSED_N VSS VSS VDD VDD SAE sky130_fd_sc_hd__inv_4
Xsae_delay SAE VSS VSS VDD VDD SENSED_LATE sky130_fd_sc_hd__dlygate4sd1_1
Xread_done REF_Q SENSED_LATE VSS VSS VDD VDD READ_DONE sky130_fd_sc_hd__nor2b_1
Xwriteback SENSED_LATE REF_Q GO_READ VSS VSS VDD VDD WRITEBACK sky130_fd_sc_hd__and3_1

* write window
Xwindow GO_WRITE WRITEBACK VSS VSS VDD VDD WINDOW sky130_fd_sc_hd__or2_1
Cwindow_wire WINDOW VSS 3f

* window timer
* Two inverters that rise slowly through a 0.42/4.5 pfet keep WWL low for about 3.5 ns at tt.
* Being pfets like the write device, they stretch the window where a 0 is written slowest.
* Only their gates and a few small nodes switch.
Xtimer_in_up WINDOW_N WINDOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_in_down WINDOW_N WINDOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_first_up TIMER_FIRST WINDOW_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_first_down TIMER_FIRST WINDOW_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_between_up TIMER_FIRST_N TIMER_FIRST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_between_down TIMER_FIRST_N TIMER_FIRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_second_up TIMER_SECOND TIMER_FIRST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_second_down TIMER_SECOND TIMER_FIRST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_out_up WINDOW_OPEN TIMER_SECOND VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_out_down WINDOW_OPEN TIMER_SECOND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ctimer_in_wire WINDOW_N VSS 0.5f
Ctimer_first_wire TIMER_FIRST VSS 0.5f
Ctimer_between_wire TIMER_FIRST_N VSS 0.5f
Ctimer_second_wire TIMER_SECOND VSS 0.5f
Copen_wire WINDOW_OPEN VSS 1f

* WWL closes first and WBL returns to 0 V one delay later, so a written 1 is
* never pulled down through a write device that is still on.
Xwwl_en WINDOW_OPEN WINDOW VSS VSS VDD VDD WWL_EN sky130_fd_sc_hd__and2_1
* The buf_1 after the delay gate keeps WBL about as far behind WWL as the two-stage a22o did
* before the one-stage o22ai took its place.
Xwbl_delay WINDOW_OPEN VSS VSS VDD VDD WBL_DELAYED sky130_fd_sc_hd__dlygate4sd1_1
Xwbl_delay_out WBL_DELAYED VSS VSS VDD VDD WBL_OPEN sky130_fd_sc_hd__buf_1
Xwbl_off WBL_OPEN WINDOW VSS VSS VDD VDD WBL_OFF sky130_fd_sc_hd__nor2b_1
Cwbl_open_wire WBL_OPEN VSS 1f

* bitline enables, active low for the o22ai in each write driver
* The o22ai pulls WBL down in one stage, so WBL falls only as fast as its enable rises across
* 16 fF of wire and sixteen inputs. The write enable is a nand2_2, because CLK must stay high
* until WBL is back at 0 V after a write. The refresh enable is a nand2_1: a refresh holds its
* row, command and data until the next rising edge, and at ss its WBLs return 13.8 ns after it.
Xwbl_en WBL_OPEN WINDOW VSS VSS VDD VDD WBL_EN sky130_fd_sc_hd__and2_1
Xwbl_en_d WBL_EN GO_WRITE VSS VSS VDD VDD WBL_EN_D_N sky130_fd_sc_hd__nand2_2
Xwbl_en_r WBL_EN REF_Q VSS VSS VDD VDD WBL_EN_R_N sky130_fd_sc_hd__nand2_1
Cwbl_en_wire WBL_EN VSS 2f

* replica write bitline: a 1 with every write and refresh of the row
* A nand2 of the two active-low enables, so WBL_REP falls on the same edge and through the same
* two series nfets as a data WBL behind its o22ai, and the replica cell keeps the write boost of
* the 1s beside it. A buf_1 on WBL_EN let it fall before WWL began to rise, and the replica
* stored its 1 about 0.3 V below the data at tt (doc/notes/replica-write-boost.md).
Xwbl_rep WBL_EN_D_N WBL_EN_R_N VSS VSS VDD VDD WBL_REP sky130_fd_sc_hd__nand2_1

* end of the sequence
Xdone WBL_OFF READ_DONE VSS VSS VDD VDD DONE_N sky130_fd_sc_hd__nor2_1
Cdone_wire DONE_N VSS 2f
.ends ctrl_timing

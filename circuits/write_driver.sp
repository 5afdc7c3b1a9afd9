* write_driver: write data latch and write bitline driver

.subckt write_driver D WCLK WCLK_N Q_N WBL_EN_D_N WBL_EN_R_N WBL VDD VSS
* data latch, transparent while WCLK is low
* WCLK rises only in write cycles, so a refresh or a read leaves the latch still.
Xpass_n D WCLK_N D_HELD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass_p D WCLK D_HELD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_p D_N D_HELD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_n D_N D_HELD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback, on while WCLK is high
Xkeep_pull_up KEEP_P D_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_pass_p D_HELD WCLK_N KEEP_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_pass_n D_HELD WCLK KEEP_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_pull_down KEEP_N D_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Clatch_wire D_HELD VSS 0.5f
Clatch_inner_wire D_N VSS 0.5f

* bitline driver: new data on a write, the sensed data on a refresh, and 0 V
* whenever neither window is open
* One o22ai stage on inverted data and active-low enables. The refresh pair sits on the WBL side
* of the pull-down, so the inner node stays at 0 V through a refresh. Q_N is the sense column's
* own QB, so no inverter here switches with the data of a refresh.
Xdrive D_N WBL_EN_D_N Q_N WBL_EN_R_N VSS VSS VDD VDD WBL sky130_fd_sc_hd__o22ai_1
.ends write_driver

* write_driver: write data latch and write bitline driver

.subckt write_driver D WCLK WCLK_N Q WBL_EN_D WBL_EN_R WBL VDD VSS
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
Xdrive D_HELD WBL_EN_D Q WBL_EN_R VSS VSS VDD VDD WBL sky130_fd_sc_hd__a22o_1
.ends write_driver

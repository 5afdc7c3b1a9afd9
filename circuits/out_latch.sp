* out_latch: read data latch and Q pin driver

.subckt out_latch D READ READ_N Q VDD VSS
* pass, open while READ is high
Xpass_n D READ HELD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass_p D READ_N HELD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first inverter, small so that the sense column's latch sees little load
Xinv_p HELD_N HELD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_n HELD_N HELD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper, on while READ is low
Xkeep_pull_up KEEP_P HELD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_pass_p HELD READ KEEP_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_pass_n HELD READ_N KEEP_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_pull_down KEEP_N HELD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pin driver, the output stage of a kit buf_2: one kit gate and 10 fF of wire within 6 ns at ss
Xdrive_p Q HELD_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrive_n Q HELD_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* estimated wire loads
Cheld_wire HELD VSS 0.5f
Cheld_n_wire HELD_N VSS 1f
.ends out_latch

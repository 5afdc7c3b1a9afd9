* replica_sense: replica bitline load and the comparator that times SAE against VREF

.subckt replica_sense RBL_REP VREF PRE_N GO SWUNG VDD VSS
* precharge and column load, as in a sense column
Xprecharge RBL_REP PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcolumn_load VSS RBL_REP VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Extra capacitance, about 0.6 of a column's: when the replica has swung VDD - VREF, a data
* column reading a 1 of the same age has swung about 1.6 times that, before the comparator
* and SAE delays add their own.
Xextra RBL_REP VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* comparator, on only while GO is high
Xtail TAIL GO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin_replica MIRROR RBL_REP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xin_reference OUT VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_diode MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_mirror OUT MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds OUT high while idle, so the second stage draws nothing
Xidle OUT GO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage: OUT falls once RBL_REP is below VREF
Xgain RISE OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgain_load RISE VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout RISE VSS VSS VDD VDD SWUNG sky130_fd_sc_hd__buf_1

* estimated wire loads
Crbl_rep_wire RBL_REP VSS 2f
Cout_wire OUT VSS 1f
.ends replica_sense

* replica_sense: replica bitline load and the comparator that times SAE against VREF

.subckt replica_sense RBL_REP VREF PRE_N GO SWUNG VDD VSS
* precharge and column load, as in a sense column
Xprecharge RBL_REP PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcolumn_load VSS RBL_REP VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* trip level
* A quarter of the way from VREF to VDD (VDD - 150 mV), on only while GO is high. The
* 1s clear the latch by 300 mV or more at every corner, while the 0s swing with every
* picosecond that SAE waits, so the replica trips early (doc/notes/ss-cold-zero-swing.md).
Xgo_n GO VSS VSS VDD VDD GO_N sky130_fd_sc_hd__inv_1
Xdivider_switch DIVIDER_TOP GO_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdivider_top DIVIDER_TOP TRIP VSS sky130_fd_pr__res_high_po w=0.35 l=30
Xdivider_bottom TRIP VREF VSS sky130_fd_pr__res_high_po w=0.35 l=10

* comparator, on only while GO is high
* tail 0.42/0.5, four times the first one's current, so the first stage slews in about
* 0.15 ns less at ss
Xtail TAIL GO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin_replica MIRROR RBL_REP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xin_reference OUT TRIP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_diode MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_mirror OUT MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds OUT high while idle, so the second stage draws nothing
Xidle OUT GO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two more mirror fingers a side
* With one finger a side the mirror could not carry the tail current at sf, cold, so MIRROR
* sat near 0.5 V and the pair ran in triode. OUT then fell whatever RBL_REP did, and SWUNG rose
* about 1.45 ns after GO on a replica that never swung (doc/notes/replica-comparator-sf.md).
Xload_diode_b MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_diode_c MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_mirror_b OUT MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_mirror_c OUT MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage: OUT falls once RBL_REP is below the trip level
* The gain device has the mirror's width (3 um) and its load 0.42/2 half the current of the
* 0.42/1 that went with a 6 um gain device. The ratio keeps the second stage's own trip where
* it was at every corner, and once the comparator has tripped the stage draws half as much
* until RWL_EN turns it off.
Xgain RISE OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgain_load RISE VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout RISE VSS VSS VDD VDD SWUNG sky130_fd_sc_hd__buf_1

* estimated wire loads
Crbl_rep_wire RBL_REP VSS 2f
Cout_wire OUT VSS 1f
Ctrip_wire TRIP VSS 1f
.ends replica_sense

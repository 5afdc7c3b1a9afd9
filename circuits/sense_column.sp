* sense_column: bitline precharge, reference sample, StrongARM latch and data latch

.subckt sense_column RBL VREF PRE_N SAE Q QB VDD VSS
* precharge
Xprecharge RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, because PRE_N switches every cycle in all sixteen columns, and RBL still recovers within the cycle at ss

* reference sample
* VREF is sampled onto a hold near the bitline's own capacitance, and both
* inputs float while the latch fires, so its kickback (150 to 300 mV) moves
* them together instead of pulling RBL alone toward a 1.
* The hold is a gate in inversion, not a MIM capacitor. A MIM moves by about 18%
* between the capacitor corners while the bitline does not, which moved the
* offset by 35 to 49 mV. 2 um2 of gate (about 16 fF) takes the same kick as RBL.
Xreference_sample VREF_COLUMN PRE_N VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches Xprecharge
Xreference_hold VSS VREF_COLUMN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM latch
* Offset sigma 6.86 mV and mean +1.56 mV over 40 mismatch samples at ff (sense_offset, seed 1,
* extracted column, CI run of commit 748a41a).
* The X nodes keep reset pfets of their own. Recharged only through the latch nfets, X would start
* each decision at a level set by the idle time before it, and the extracted offset would move by
* 17 mV at ff between a 20 ns cycle and a 1 us idle.
Xtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the input pair integrates before the latch regenerates
Xin_bitline X_ZERO RBL TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2 sets most of the offset, and Xcolumn_load in replica_sense copies it
Xin_reference X_ONE VREF_COLUMN TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches Xin_bitline
Xlatch_n_zero OUT_ZERO OUT_ONE X_ZERO VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2, because a 40 mV shift here moves the offset by 25 mV
Xlatch_n_one OUT_ONE OUT_ZERO X_ONE VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xlatch_n_zero
Xlatch_p_zero OUT_ZERO OUT_ONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, because it conducts only once the nfets have decided
Xlatch_p_one OUT_ONE OUT_ZERO VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xlatch_p_zero
Xreset_out_zero OUT_ZERO SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xreset_out_one OUT_ONE SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches Xreset_out_zero
Xreset_x_zero X_ZERO SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds X at VDD between decisions, whatever the reset time
Xreset_x_one X_ONE SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches Xreset_x_zero

* data latch: OUT_ONE falls when RBL ends below VREF, a stored 1
* The OUT nodes drive the B inputs, whose nfets sit on VSS and stay inverted
* whatever Q is. On the A inputs the channel came and went with Q, and the
* latch leaned 5 to 15 mV toward its last decision.
Xset QB OUT_ONE VSS VSS VDD VDD Q sky130_fd_sc_hd__nand2_1
Xclear Q OUT_ZERO VSS VSS VDD VDD QB sky130_fd_sc_hd__nand2_1

* estimated wire loads
* SAE and PRE_N carry the column's own share of the lines that cross the array,
* so mem_core adds only the run from the control block to the first column.
Ctail_wire TAIL VSS 0.5f
Cx_zero_wire X_ZERO VSS 0.5f
Cx_one_wire X_ONE VSS 0.5f
Cout_zero_wire OUT_ZERO VSS 1f
Cout_one_wire OUT_ONE VSS 1f
Cq_wire Q VSS 1f
Csae_wire SAE VSS 2.6f
Cprecharge_wire PRE_N VSS 1.3f
.ends sense_column

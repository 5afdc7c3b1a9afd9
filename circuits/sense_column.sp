* sense_column: bitline precharge, reference sample, StrongARM latch and data latch

.subckt sense_column RBL VREF PRE_N SAE Q VDD VSS
* precharge
Xprecharge RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference sample
* VREF is sampled onto a column capacitor near the bitline's own, and both
* inputs float while the latch fires, so its kickback (over 150 mV at ss) moves
* them together instead of pulling RBL alone toward a 1.
Xreference_sample VREF_COLUMN PRE_N VREF VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference_hold VREF_COLUMN VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* StrongARM latch
* Offset sigma 9.0 mV over 40 mismatch samples at ff (schematic): 1.5 um2 on each input and 1.2 um2 on
* each cross-coupled device, whose own mismatch the input pair cannot gain away with the inputs
* this close to VDD. The tail is weak so the input pair integrates longer before the latch regenerates.
Xtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xin_bitline X_ZERO RBL TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xin_reference X_ONE VREF_COLUMN TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlatch_n_zero OUT_ZERO OUT_ONE X_ZERO VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlatch_n_one OUT_ONE OUT_ZERO X_ONE VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlatch_p_zero OUT_ZERO OUT_ONE VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlatch_p_one OUT_ONE OUT_ZERO VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xreset_out_zero OUT_ZERO SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_out_one OUT_ONE SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_x_zero X_ZERO SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_x_one X_ONE SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* data latch: OUT_ONE falls when RBL ends below VREF, a stored 1
Xset OUT_ONE QB VSS VSS VDD VDD Q sky130_fd_sc_hd__nand2_1
Xclear OUT_ZERO Q VSS VSS VDD VDD QB sky130_fd_sc_hd__nand2_1

* estimated wire loads of the latch nodes
Ctail_wire TAIL VSS 0.5f
Cx_zero_wire X_ZERO VSS 0.5f
Cx_one_wire X_ONE VSS 0.5f
Cout_zero_wire OUT_ZERO VSS 1f
Cout_one_wire OUT_ONE VSS 1f
Cq_wire Q VSS 1f
.ends sense_column

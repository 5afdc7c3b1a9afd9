* model_read: the read bitline at SAE against the storage node's level, from six real reads
* Rows 1 to 6 start from the storage levels that benches/model.py sets by .ic, every replica cell
* holds a settled 1, and some read devices are shifted by alter (ALTERS). Row 15 is written with 0s
* at 10 ns to start the sequence, and rows 1 to 6 are read at 30 to 130 ns.

Vsup vdd 0 {vdd}
Vcore vdd_core 0 {vdd}

* sense reference 200 mV below VDD through an SoC reference's source resistance
Vreference vref_src 0 {vdd - 0.2}
Rreference vref_src vref 2k

* edges every 20 ns from 10 ns; inputs change 9 ns before an edge
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 7)
Ven en_src 0 {vdd}
Vwe we_src 0 pwl(0 {vdd} 21n {vdd} 21.1n 0)
Vre re_src 0 pwl(0 0 21n 0 21.1n {vdd})
* rows 15, 1, 2, 3, 4, 5, 6
Vaddr0 addr0_src 0 pwl(0 {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd} 81n {vdd} 81.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0)
Vaddr1 addr1_src 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 41n 0 41.1n {vdd} 81n {vdd} 81.1n 0 121n 0 121.1n {vdd})
Vaddr2 addr2_src 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 81n 0 81.1n {vdd})
Vaddr3 addr3_src 0 pwl(0 {vdd} 21n {vdd} 21.1n 0)
Vd d_src 0 0

* inputs through kit buffers
Xclk_drive clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xen_drive en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xwe_drive we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Xre_drive re_src 0 0 vdd vdd re sky130_fd_sc_hd__buf_2
Xaddr0_drive addr0_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
Xaddr1_drive addr1_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
Xaddr2_drive addr2_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
Xaddr3_drive addr3_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
Xd_drive d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_8

Xmem clk en addr0 addr1 addr2 addr3 we re 0
+ d d d d d d d d d d d d d d d d
+ vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd_core 0 mem_core

.include ../circuits/mem_core.sp

.option trtol=1
.save v(xmem.rbl0) v(xmem.rbl1) v(xmem.rbl2) v(xmem.rbl3) v(xmem.rbl4) v(xmem.rbl5) v(xmem.rbl6) v(xmem.rbl7)
+ v(xmem.rbl8) v(xmem.rbl9) v(xmem.rbl10) v(xmem.rbl11) v(xmem.rbl12) v(xmem.rbl13) v(xmem.rbl14) v(xmem.rbl15)
+ v(xmem.xsense0.vref_column) v(xmem.sae) @LADDER_NODES
.control
@ALTERS
tran 0.1n 150n
wrdata model_read_rbl.txt v(xmem.rbl0) v(xmem.rbl1) v(xmem.rbl2) v(xmem.rbl3) v(xmem.rbl4) v(xmem.rbl5) v(xmem.rbl6) v(xmem.rbl7) v(xmem.rbl8) v(xmem.rbl9) v(xmem.rbl10) v(xmem.rbl11) v(xmem.rbl12) v(xmem.rbl13) v(xmem.rbl14) v(xmem.rbl15) v(xmem.xsense0.vref_column) v(xmem.sae)
wrdata model_read_sn.txt @LADDER_NODES
.endc

.end

* retention: reads of a checkerboard after holds of growing length, at 105 C
* tools/retention.py writes stimulus.inc (the clock and command waves) and the model header.

Vsup vdd 0 {vdd}
Vcore vdd_core 0 {vdd}

* sense reference 200 mV below VDD through an SoC reference's source resistance
Vreference vref_src 0 {vdd - 0.2}
Rreference vref_src vref 2k

.include stimulus.inc

* inputs through kit buffers
Xclk_drive clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xen_drive en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xwe_drive we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Xre_drive re_src 0 0 vdd vdd re sky130_fd_sc_hd__buf_2
Xaddr0_drive addr0_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
Xaddr1_drive addr1_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
Xaddr2_drive addr2_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
Xaddr3_drive addr3_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
Xd_even_drive d_even_src 0 0 vdd vdd d_even sky130_fd_sc_hd__buf_8
Xd_odd_drive d_odd_src 0 0 vdd vdd d_odd sky130_fd_sc_hd__buf_8

Xmem clk en addr0 addr1 addr2 addr3 we re 0
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd_core 0 mem_core

.option trtol=1
.save v(xmem.rbl0) v(xmem.rbl1) v(xmem.rbl2) v(xmem.rbl3) v(xmem.rbl4) v(xmem.rbl5) v(xmem.rbl6) v(xmem.rbl7)
+ v(xmem.rbl8) v(xmem.rbl9) v(xmem.rbl10) v(xmem.rbl11) v(xmem.rbl12) v(xmem.rbl13) v(xmem.rbl14) v(xmem.rbl15)
+ v(xmem.xsense0.vref_column) v(xmem.sae)
* storage node of one 0 a row
+ v(xmem.xarray.sn_r0_c0) v(xmem.xarray.sn_r1_c1) v(xmem.xarray.sn_r2_c0) v(xmem.xarray.sn_r3_c1) v(xmem.xarray.sn_r4_c0) v(xmem.xarray.sn_r5_c1) v(xmem.xarray.sn_r6_c0) v(xmem.xarray.sn_r7_c1)
+ v(xmem.xarray.sn_r8_c0) v(xmem.xarray.sn_r9_c1) v(xmem.xarray.sn_r10_c0) v(xmem.xarray.sn_r11_c1) v(xmem.xarray.sn_r12_c0) v(xmem.xarray.sn_r13_c1) v(xmem.xarray.sn_r14_c0) v(xmem.xarray.sn_r15_c1)
.control
tran 1n $&tstop 0 100n
wrdata retention_rbl.txt v(xmem.rbl0) v(xmem.rbl1) v(xmem.rbl2) v(xmem.rbl3) v(xmem.rbl4) v(xmem.rbl5) v(xmem.rbl6) v(xmem.rbl7) v(xmem.rbl8) v(xmem.rbl9) v(xmem.rbl10) v(xmem.rbl11) v(xmem.rbl12) v(xmem.rbl13) v(xmem.rbl14) v(xmem.rbl15) v(xmem.xsense0.vref_column) v(xmem.sae)
wrdata retention_sn.txt v(xmem.xarray.sn_r0_c0) v(xmem.xarray.sn_r1_c1) v(xmem.xarray.sn_r2_c0) v(xmem.xarray.sn_r3_c1) v(xmem.xarray.sn_r4_c0) v(xmem.xarray.sn_r5_c1) v(xmem.xarray.sn_r6_c0) v(xmem.xarray.sn_r7_c1) v(xmem.xarray.sn_r8_c0) v(xmem.xarray.sn_r9_c1) v(xmem.xarray.sn_r10_c0) v(xmem.xarray.sn_r11_c1) v(xmem.xarray.sn_r12_c0) v(xmem.xarray.sn_r13_c1) v(xmem.xarray.sn_r14_c0) v(xmem.xarray.sn_r15_c1)
.endc
.end

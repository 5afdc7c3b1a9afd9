* wl_driver: 4:16 row decoder with read and write wordline drivers

.subckt rwl_nand A B Y SOURCE VDD VSS
* The series pull-down is 3 um, half its width before the read source existed. Its 1.1 kOhm
* at tt now sits in series with the 4.3 kOhm below, so it adds a little to the throttling
* of the 1s, and every read wordline select switches half the gate.
Xpull_up_a Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_up_b Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_down_a Y A MID VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpull_down_b MID B SOURCE VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rwl_nand

.subckt wwl_nand A B Y VDD VSS
Xpull_up_a Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_up_b Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_down_a Y A MID VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpull_down_b MID B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wwl_nand

.subckt wl_driver A0 A1 A2 A3 RWL_EN WWL_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS
* address complements
Xinv_a0 A0 VSS VSS VDD VDD A0_N sky130_fd_sc_hd__inv_1
Xinv_a1 A1 VSS VSS VDD VDD A1_N sky130_fd_sc_hd__inv_1
Xinv_a2 A2 VSS VSS VDD VDD A2_N sky130_fd_sc_hd__inv_1
Xinv_a3 A3 VSS VSS VDD VDD A3_N sky130_fd_sc_hd__inv_1

* predecode: the enables enter here, so a row moves only when they do
* The read predecoders are and3_2, since each drives four RWL pull-down gates on the read path.
Xpre_read0 A0_N A1_N RWL_EN VSS VSS VDD VDD READ_LOW0 sky130_fd_sc_hd__and3_2
Xpre_read1 A0 A1_N RWL_EN VSS VSS VDD VDD READ_LOW1 sky130_fd_sc_hd__and3_2
Xpre_read2 A0_N A1 RWL_EN VSS VSS VDD VDD READ_LOW2 sky130_fd_sc_hd__and3_2
Xpre_read3 A0 A1 RWL_EN VSS VSS VDD VDD READ_LOW3 sky130_fd_sc_hd__and3_2
Xpre_write0 A0_N A1_N WWL_EN VSS VSS VDD VDD WRITE_LOW0 sky130_fd_sc_hd__and3_1
Xpre_write1 A0 A1_N WWL_EN VSS VSS VDD VDD WRITE_LOW1 sky130_fd_sc_hd__and3_1
Xpre_write2 A0_N A1 WWL_EN VSS VSS VDD VDD WRITE_LOW2 sky130_fd_sc_hd__and3_1
Xpre_write3 A0 A1 WWL_EN VSS VSS VDD VDD WRITE_LOW3 sky130_fd_sc_hd__and3_1
Xpre_high0 A2_N A3_N VSS VSS VDD VDD HIGH0 sky130_fd_sc_hd__and2_1
Xpre_high1 A2 A3_N VSS VSS VDD VDD HIGH1 sky130_fd_sc_hd__and2_1
Xpre_high2 A2_N A3 VSS VSS VDD VDD HIGH2 sky130_fd_sc_hd__and2_1
Xpre_high3 A2 A3 VSS VSS VDD VDD HIGH3 sky130_fd_sc_hd__and2_1

* read wordlines, low while reading
* The selected RWL stops where the read current of its 1s through this resistor holds it
* up: about 0.5 V for boosted 1s when cold, which leaves a 0 almost no gate drive, and about
* 0.2 V for leaky 1s when hot (doc/notes/read-source-resistor.md).
Xread_source READ_SOURCE VSS VSS sky130_fd_pr__res_high_po w=1.41 l=17.6
Xrwl0 READ_LOW0 HIGH0 RWL0 READ_SOURCE VDD VSS rwl_nand
Xrwl1 READ_LOW1 HIGH0 RWL1 READ_SOURCE VDD VSS rwl_nand
Xrwl2 READ_LOW2 HIGH0 RWL2 READ_SOURCE VDD VSS rwl_nand
Xrwl3 READ_LOW3 HIGH0 RWL3 READ_SOURCE VDD VSS rwl_nand
Xrwl4 READ_LOW0 HIGH1 RWL4 READ_SOURCE VDD VSS rwl_nand
Xrwl5 READ_LOW1 HIGH1 RWL5 READ_SOURCE VDD VSS rwl_nand
Xrwl6 READ_LOW2 HIGH1 RWL6 READ_SOURCE VDD VSS rwl_nand
Xrwl7 READ_LOW3 HIGH1 RWL7 READ_SOURCE VDD VSS rwl_nand
Xrwl8 READ_LOW0 HIGH2 RWL8 READ_SOURCE VDD VSS rwl_nand
Xrwl9 READ_LOW1 HIGH2 RWL9 READ_SOURCE VDD VSS rwl_nand
Xrwl10 READ_LOW2 HIGH2 RWL10 READ_SOURCE VDD VSS rwl_nand
Xrwl11 READ_LOW3 HIGH2 RWL11 READ_SOURCE VDD VSS rwl_nand
Xrwl12 READ_LOW0 HIGH3 RWL12 READ_SOURCE VDD VSS rwl_nand
Xrwl13 READ_LOW1 HIGH3 RWL13 READ_SOURCE VDD VSS rwl_nand
Xrwl14 READ_LOW2 HIGH3 RWL14 READ_SOURCE VDD VSS rwl_nand
Xrwl15 READ_LOW3 HIGH3 RWL15 READ_SOURCE VDD VSS rwl_nand

* write wordlines, low while writing
Xwwl0 WRITE_LOW0 HIGH0 WWL0 VDD VSS wwl_nand
Xwwl1 WRITE_LOW1 HIGH0 WWL1 VDD VSS wwl_nand
Xwwl2 WRITE_LOW2 HIGH0 WWL2 VDD VSS wwl_nand
Xwwl3 WRITE_LOW3 HIGH0 WWL3 VDD VSS wwl_nand
Xwwl4 WRITE_LOW0 HIGH1 WWL4 VDD VSS wwl_nand
Xwwl5 WRITE_LOW1 HIGH1 WWL5 VDD VSS wwl_nand
Xwwl6 WRITE_LOW2 HIGH1 WWL6 VDD VSS wwl_nand
Xwwl7 WRITE_LOW3 HIGH1 WWL7 VDD VSS wwl_nand
Xwwl8 WRITE_LOW0 HIGH2 WWL8 VDD VSS wwl_nand
Xwwl9 WRITE_LOW1 HIGH2 WWL9 VDD VSS wwl_nand
Xwwl10 WRITE_LOW2 HIGH2 WWL10 VDD VSS wwl_nand
Xwwl11 WRITE_LOW3 HIGH2 WWL11 VDD VSS wwl_nand
Xwwl12 WRITE_LOW0 HIGH3 WWL12 VDD VSS wwl_nand
Xwwl13 WRITE_LOW1 HIGH3 WWL13 VDD VSS wwl_nand
Xwwl14 WRITE_LOW2 HIGH3 WWL14 VDD VSS wwl_nand
Xwwl15 WRITE_LOW3 HIGH3 WWL15 VDD VSS wwl_nand
.ends wl_driver

* mem_core: gain-cell array with its sense, write, wordline and timing periphery

.subckt mem_core CLK EN ADDR0 ADDR1 ADDR2 ADDR3 WE RE REF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
Xctrl CLK EN WE RE REF ADDR0 ADDR1 ADDR2 ADDR3 SWUNG A0 A1 A2 A3
+ PRE_N GO_READ RWL_EN SAE WWL_EN WBL_EN_D_N WBL_EN_R_N WBL_REP WCLK WCLK_N VDD VSS ctrl_timing

* The replica comparator runs only until SAE. Once tripped, its second stage conducts into an
* always-on load, and on GO_READ it stayed on through the whole write-back of a refresh.
Xreplica RBL_REP VREF PRE_N RWL_EN SWUNG VDD VSS replica_sense

Xrows A0 A1 A2 A3 RWL_EN WWL_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS wl_driver

Xarray WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WBL_REP RBL_REP VDD VSS gc_array

* VREF decoupling: 1 pF of MIM over the array keeps the kickback of 16 latches
* firing together to tens of mV
Xvref_decap VREF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=25

* estimated wire loads of the lines that run across all sixteen columns
* SAE and PRE_N cross each drawn sense column, which carries its own share of both, so only the
* run from ctrl_timing to the first column is counted here.
Csae_wire SAE VSS 4f
Cprecharge_wire PRE_N VSS 4f
Cwbl_en_d_wire WBL_EN_D_N VSS 16f
Cwbl_en_r_wire WBL_EN_R_N VSS 16f
Cwclk_wire WCLK VSS 16f
Cwclk_n_wire WCLK_N VSS 16f

* columns
Xsense0 RBL0 VREF PRE_N SAE Q0 QB0 VDD VSS sense_column
Xsense1 RBL1 VREF PRE_N SAE Q1 QB1 VDD VSS sense_column
Xsense2 RBL2 VREF PRE_N SAE Q2 QB2 VDD VSS sense_column
Xsense3 RBL3 VREF PRE_N SAE Q3 QB3 VDD VSS sense_column
Xsense4 RBL4 VREF PRE_N SAE Q4 QB4 VDD VSS sense_column
Xsense5 RBL5 VREF PRE_N SAE Q5 QB5 VDD VSS sense_column
Xsense6 RBL6 VREF PRE_N SAE Q6 QB6 VDD VSS sense_column
Xsense7 RBL7 VREF PRE_N SAE Q7 QB7 VDD VSS sense_column
Xsense8 RBL8 VREF PRE_N SAE Q8 QB8 VDD VSS sense_column
Xsense9 RBL9 VREF PRE_N SAE Q9 QB9 VDD VSS sense_column
Xsense10 RBL10 VREF PRE_N SAE Q10 QB10 VDD VSS sense_column
Xsense11 RBL11 VREF PRE_N SAE Q11 QB11 VDD VSS sense_column
Xsense12 RBL12 VREF PRE_N SAE Q12 QB12 VDD VSS sense_column
Xsense13 RBL13 VREF PRE_N SAE Q13 QB13 VDD VSS sense_column
Xsense14 RBL14 VREF PRE_N SAE Q14 QB14 VDD VSS sense_column
Xsense15 RBL15 VREF PRE_N SAE Q15 QB15 VDD VSS sense_column
Xwrite0 D0 WCLK WCLK_N QB0 WBL_EN_D_N WBL_EN_R_N WBL0 VDD VSS write_driver
Xwrite1 D1 WCLK WCLK_N QB1 WBL_EN_D_N WBL_EN_R_N WBL1 VDD VSS write_driver
Xwrite2 D2 WCLK WCLK_N QB2 WBL_EN_D_N WBL_EN_R_N WBL2 VDD VSS write_driver
Xwrite3 D3 WCLK WCLK_N QB3 WBL_EN_D_N WBL_EN_R_N WBL3 VDD VSS write_driver
Xwrite4 D4 WCLK WCLK_N QB4 WBL_EN_D_N WBL_EN_R_N WBL4 VDD VSS write_driver
Xwrite5 D5 WCLK WCLK_N QB5 WBL_EN_D_N WBL_EN_R_N WBL5 VDD VSS write_driver
Xwrite6 D6 WCLK WCLK_N QB6 WBL_EN_D_N WBL_EN_R_N WBL6 VDD VSS write_driver
Xwrite7 D7 WCLK WCLK_N QB7 WBL_EN_D_N WBL_EN_R_N WBL7 VDD VSS write_driver
Xwrite8 D8 WCLK WCLK_N QB8 WBL_EN_D_N WBL_EN_R_N WBL8 VDD VSS write_driver
Xwrite9 D9 WCLK WCLK_N QB9 WBL_EN_D_N WBL_EN_R_N WBL9 VDD VSS write_driver
Xwrite10 D10 WCLK WCLK_N QB10 WBL_EN_D_N WBL_EN_R_N WBL10 VDD VSS write_driver
Xwrite11 D11 WCLK WCLK_N QB11 WBL_EN_D_N WBL_EN_R_N WBL11 VDD VSS write_driver
Xwrite12 D12 WCLK WCLK_N QB12 WBL_EN_D_N WBL_EN_R_N WBL12 VDD VSS write_driver
Xwrite13 D13 WCLK WCLK_N QB13 WBL_EN_D_N WBL_EN_R_N WBL13 VDD VSS write_driver
Xwrite14 D14 WCLK WCLK_N QB14 WBL_EN_D_N WBL_EN_R_N WBL14 VDD VSS write_driver
Xwrite15 D15 WCLK WCLK_N QB15 WBL_EN_D_N WBL_EN_R_N WBL15 VDD VSS write_driver
.ends mem_core

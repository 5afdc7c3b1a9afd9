* write_driver: write data latch and write bitline driver

.subckt write_driver D CLK Q WBL_EN_D WBL_EN_R WBL VDD VSS
* data latch, closed while CLK is high
Xdata D CLK VSS VSS VDD VDD D_HELD sky130_fd_sc_hd__dlxtn_1

* bitline driver: new data on a write, the sensed data on a refresh, and 0 V
* whenever neither window is open
Xdrive D_HELD WBL_EN_D Q WBL_EN_R VSS VSS VDD VDD WBL sky130_fd_sc_hd__a22o_1
.ends write_driver

* gc_bitcell: two-transistor gain cell

.subckt gc_bitcell WWL WBL RWL RBL SN VDD VSS
* write device: 0.315 um2 of gate keeps its threshold sigma near 11 mV, and the
* process detector copies exactly this W and L
Xwrite WBL WWL SN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read device: the long channel adds gate to the storage node and still gives
* tens of uA for a stored 1
Xread RBL SN RWL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gc_bitcell

* detector: bias, DAC gate line, I0 DAC and mirror loop

.subckt detector DET_EN KICK CODE0 CODE1 CODE2 CODE3 CODE4 HOLD VDD VSS
Xbias DET_EN NB VG VDD VSS det_bias
Xfollower DET_EN NB VG VDD VSS det_follower
Xdac CODE0 CODE1 CODE2 CODE3 CODE4 VG I0 VDD VSS idac5
Xloop DET_EN KICK VG I0 HOLD VDD VSS det_loop
.ends detector

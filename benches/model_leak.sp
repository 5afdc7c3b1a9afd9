* model_leak: leakage and capacitance of one storage node of the array in its idle bias
* The storage node of row 5, column 0 is forced from 0 V to TOP while every line sits at the idle
* level that benches/model_write.sp measured. The source's current is all that leaks into the node,
* and the write device's drain current is its channel's share. A second sweep with the write
* device's threshold 20 mV higher gives the channel's subthreshold slope, and small-signal runs give
* the node's capacitance. benches/model.py fills in TOP, LEVELS and the write device, and gives the
* idle levels and gc_array_probe (gc_array with the node as its last port).

Vsup vdd 0 {vdd}
Vwwl wwl 0 {wwl_idle}
Vrwl rwl 0 {rwl_idle}
Vwbl wbl 0 {wbl_idle}
Vrbl rbl 0 {rbl_idle}
Vwbl_rep wbl_rep 0 {wbl_rep_idle}
Vrbl_rep rbl_rep 0 {rbl_rep_idle}
Vsn sn 0 dc 0 ac 1

Xarray wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl
+ wbl_rep rbl_rep vdd 0 sn gc_array_probe

.control
save i(vsn) @CHANNEL[id]
dc vsn 0 @TOP 0.02
wrdata model_leak.txt i(vsn) @CHANNEL[id]

let raised = @CHANNEL[delvto] - 0.02
alter @CHANNEL[delvto] = raised
dc vsn 0 @TOP 0.02
wrdata model_leak_shifted.txt @CHANNEL[id]
let restored = @CHANNEL[delvto] + 0.02
alter @CHANNEL[delvto] = restored

* C = Im(Y) / omega at 1 MHz; the source's current leaves the node, hence the sign
foreach level @LEVELS
  alter vsn dc = $level
  ac lin 1 1meg 1meg
  let capacitance = -imag(i(vsn)) / (2 * pi * 1e6)
  echo "capacitance $level $&capacitance"
  destroy
end
.endc

.end

* retention_disturbed: a stored 0 with its WBL idle beside one whose WBL is pulsed every cycle
* The pulses are those of writes of 1s to another row: VDD for 5 ns of every 20 ns cycle.
* tools/retention.py sets sn_rise, how far the array's 0 rose from its first read (at t_start)
* to its retention.

Vsup vdd 0 {vdd}
Vlow low 0 0

* both cells written 0, then held with WWL at VDD and RWL, RBL idle at VDD
Vwwl wwl_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd})
Rwwl wwl_src wwl 200
Vpulse pulse_src 0 pulse(0 {vdd} 20n 100p 100p 5n 20n)
Rpulse pulse_src wbl_pulsed 200
Xidle wwl low vdd vdd sn_idle vdd 0 gc_bitcell
Xpulsed wwl wbl_pulsed vdd vdd sn_pulsed vdd 0 gc_bitcell

* estimated wire loads
Cwwl wwl 0 5f
Cwbl wbl_pulsed 0 10f

.option trtol=1
.save v(sn_idle) v(sn_pulsed)
.control
tran 200p $&tstop 0 1n
let start_idle = 0
let start_pulsed = 0
meas tran start_idle find v(sn_idle) at=$&t_start
meas tran start_pulsed find v(sn_pulsed) at=$&t_start
let level_idle = start_idle + $&sn_rise
let level_pulsed = start_pulsed + $&sn_rise
let t_idle = 0
let t_pulsed = 0
meas tran t_idle when v(sn_idle)=$&level_idle rise=1 td=$&t_start
meas tran t_pulsed when v(sn_pulsed)=$&level_pulsed rise=1 td=$&t_start
if t_idle > 0 & t_pulsed > 0
  let idle_us = (t_idle - $&t_start) * 1e6
  let pulsed_us = (t_pulsed - $&t_start) * 1e6
  echo "idle_us = $&idle_us"
  echo "pulsed_us = $&pulsed_us"
end
.endc
.end

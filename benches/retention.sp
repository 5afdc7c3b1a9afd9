* retention: hold time of a stored 1 and 0 until a read misses VREF by 50 mV

Vsup vdd 0 {vdd}
Vlow low 0 0

* read current against storage level, on a cell whose SN is forced
Vsn sn_probe 0 0
Vrbl_probe rbl_probe 0 {vdd - 0.15}
Xprobe vdd low low rbl_probe sn_probe vdd 0 gc_bitcell

* cells written once, then held with WWL at VDD and RWL, RBL idle at VDD
Vwwl wwl_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd})
Rwwl wwl_src wwl 200
Vone_data one_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 7n {vdd} 7.1n 0)
Rone_data one_src wbl_one 200
Vdist dist_src 0 pulse(0 0 1 100p 100p 4n 2)
Rdist dist_src wbl_disturbed 200
Xone wwl wbl_one vdd vdd sn_one vdd 0 gc_bitcell
Xzero wwl low vdd vdd sn_zero vdd 0 gc_bitcell
Xdisturbed wwl wbl_disturbed vdd vdd sn_disturbed vdd 0 gc_bitcell

* estimated wire loads
Cwwl wwl 0 5f
Cwbl wbl_disturbed 0 10f

.save v(vdd) v(sn_one) v(sn_zero) v(sn_disturbed) i(Vrbl_probe) v(sn_probe)
.control
* read limits: VREF sits 200 mV below VDD and a read must clear it by 50 mV.
* A forced storage node misses the coupling of RWL falling, so the read current
* of a cell held at VDD is mapped to 320 mV of swing at SAE. With that figure a
* fresh 0 at ff, 1.98 V maps to the 45 mV that benches/access.sp measured.
op
let supply = v(vdd)
set supply = "$&supply"
dc Vsn 0 2.6 5m
let iread = -i(Vrbl_probe)
meas dc replica_current find iread at=$supply
let one_limit = replica_current * 0.25 / 0.32
let zero_limit = replica_current * 0.15 / 0.32
meas dc sn_fail_one find v(sn_probe) when iread=one_limit
meas dc sn_fail_zero find v(sn_probe) when iread=zero_limit
set sn_fail_one = "$&sn_fail_one"
set sn_fail_zero = "$&sn_fail_zero"

* hold with idle write bitlines
tran 10n 2m 0 2u
meas tran sn_one_written find v(sn_one) at=20n
meas tran sn_zero_written find v(sn_zero) at=20n
meas tran hold_one find time when v(sn_one)=$sn_fail_one fall=1 td=20n
meas tran hold_zero find time when v(sn_zero)=$sn_fail_zero rise=1 td=20n
let retention_one_us = hold_one * 1e6
let retention_zero_us = hold_zero * 1e6
echo "retention_one_us = $&retention_one_us"
echo "retention_zero_us = $&retention_zero_us"

* hold while writes to another row pulse the write bitline every cycle
alter @Vdist[pulse] = [ 0 $supply 20n 100p 100p 4n 20n ]
tran 100p 300u 0 500p
meas tran sn_disturbed_early max v(sn_disturbed) from=20n to=60n
meas tran hold_zero_disturbed find time when v(sn_disturbed)=$sn_fail_zero rise=1 td=20n
let retention_zero_disturbed_us = hold_zero_disturbed * 1e6
echo "retention_zero_disturbed_us = $&retention_zero_disturbed_us"
.endc
.end

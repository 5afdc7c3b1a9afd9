* bitcell read: 1 and 0 read currents after real writes
* Two cells share WWL and RWL. WBL_A writes a 0 and WBL_B a 1 through their
* write devices, the write wordline closes, then RWL falls while each RBL is
* held near VDD and its current is measured.

Vsup vdd 0 {vdd}

* write and read wordlines and write bitlines, through 200 ohm sources
Vwwl wwl_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd})
Rwwl wwl_src wwl 200
Vrwl rwl_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd})
Rrwl rwl_src rwl 200
Vwbl_a wbl_a_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
Rwbl_a wbl_a_src wbl_a 200
Vwbl_b wbl_b_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 7n {vdd} 7.1n 0)
Rwbl_b wbl_b_src wbl_b 200

* read bitlines held near VDD through ammeters
Vrbl_a rbl_a_src 0 {vdd}
Vrbl_a_meter rbl_a_src rbl_a 0
Vrbl_b rbl_b_src 0 {vdd}
Vrbl_b_meter rbl_b_src rbl_b 0

.include ../circuits/gc_bitcell.sp

Xzero wwl wbl_a rwl rbl_a sn_a vdd 0 gc_bitcell
Xone wwl wbl_b rwl rbl_b sn_b vdd 0 gc_bitcell

* estimated wire loads
Cwwl wwl 0 5f
Crwl rwl 0 5f

.save v(sn_a) v(sn_b) i(Vrbl_a_meter) i(Vrbl_b_meter)
.control
tran 10p 16n
meas tran snz find v(sn_a) at=9n
meas tran sno find v(sn_b) at=9n
meas tran izero find i(Vrbl_a_meter) at=12n
meas tran ione find i(Vrbl_b_meter) at=12n
let i0 = izero * 1e6
let i1 = ione * 1e6
let ratio = i1 / i0
echo "sn_zero_v = $&snz"
echo "sn_one_v = $&sno"
echo "read_current_zero_ua = $&i0"
echo "read_current_one_ua = $&i1"
echo "read_ratio = $&ratio"
.endc
.end

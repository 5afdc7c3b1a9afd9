* gc_array far-cell write and read: data column 15 and the replica cell of row 0
* Row 0 is the row farthest from the bitline pins and columns 15 and REP the
* farthest from the wordline pins. The first access writes a 1 into both and
* reads them, the second writes a 0 into column 15 and a 1 into the replica and
* reads them again. RBL15 ends in a sense column with SAE low and RBL_REP in
* the replica comparator with GO low, which precharge and load them as in the
* memory.

.include ../circuits/sense_column.sp
.include ../circuits/replica_sense.sp

Vsup vdd 0 {vdd}
Vreference vref_src 0 {vdd - 0.2}
Rreference vref_src vref 2k
Cdecouple vref 0 1p

* row 0 wordlines and the two write bitlines, through 200 ohm
Vwwl wwl_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 21n 0 21.1n {vdd})
Rwwl wwl_src wwl0 200
Vrwl rwl_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd} 25n {vdd} 25.1n 0 29n 0 29.1n {vdd})
Rrwl rwl_src rwl0 200
Vwbl wbl_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 7n {vdd} 7.1n 0)
Rwbl wbl_src wbl15 200
Vwbl_rep wbl_rep_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 7n {vdd} 7.1n 0 15.5n 0 15.6n {vdd} 22n {vdd} 22.1n 0)
Rwbl_rep wbl_rep_src wbl_rep 200

* precharge off during each read
Vprecharge pre_src 0 pwl(0 0 9n 0 9.1n {vdd} 14.5n {vdd} 14.6n 0 24n 0 24.1n {vdd} 29.5n {vdd} 29.6n 0)
Rprecharge pre_src pre_n 200
Vsae sae 0 0
Vgo go 0 0

* The other rows idle at VDD as their drivers hold them, and the other
* columns' write bitlines at 0 V with their read bitlines at VDD.
Xarray wwl0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rwl0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wbl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl15
+ wbl_rep rbl_rep vdd 0 gc_array

Xsense15 rbl15 vref pre_n sae q15 qb15 vdd 0 sense_column
Xreplica rbl_rep vref pre_n go swung vdd 0 replica_sense

.option klu
.save v(vdd) v(rwl0) v(rbl15) v(rbl_rep) v(xarray.sn_r0_c15) v(xarray.sn_rep_r0)
.control
tran 10p 31n

* Measures start from impossible values, so one that misses its event leaves
* a value that the checks below refuse. Swings are taken from each bitline's
* level when RWL falls, because PRE_N rising kicks it above VDD first.
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
let t_rwl_one = -1
let t_replica_one = -1
let t_data_one = -1
let t_rwl_zero = -1
let t_replica_zero = -1
let data_start_one = -1
let replica_start_one = -1
let data_start_zero = -1
let replica_start_zero = -1
let rbl_one = -1
let rbl_zero = -1
let sn_one = -1
let sn_zero = -1

* first read: a 1 in both cells
meas tran sn_one find v(xarray.sn_r0_c15) at=9n
meas tran t_rwl_one when v(rwl0)=half fall=1 td=9n
meas tran data_start_one find v(rbl15) at=t_rwl_one
meas tran replica_start_one find v(rbl_rep) at=t_rwl_one
let replica_level = replica_start_one - 0.3
let data_level = data_start_one - 0.3
meas tran t_replica_one when v(rbl_rep)=replica_level fall=1 td=9n
meas tran t_data_one when v(rbl15)=data_level fall=1 td=9n
meas tran rbl_one find v(rbl15) at=t_replica_one

* second read: a 0 in column 15, a 1 in the replica
meas tran sn_zero find v(xarray.sn_r0_c15) at=24n
meas tran t_rwl_zero when v(rwl0)=half fall=1 td=24n
meas tran data_start_zero find v(rbl15) at=t_rwl_zero
meas tran replica_start_zero find v(rbl_rep) at=t_rwl_zero
let replica_level = replica_start_zero - 0.3
meas tran t_replica_zero when v(rbl_rep)=replica_level fall=1 td=24n
meas tran rbl_zero find v(rbl15) at=t_replica_zero

let found = 1
if t_rwl_one < 9e-9
  let found = 0
end
if t_replica_one < t_rwl_one
  let found = 0
end
if t_data_one < t_rwl_one
  let found = 0
end
if t_rwl_zero < 24e-9
  let found = 0
end
if t_replica_zero < t_rwl_zero
  let found = 0
end
if data_start_one < 0
  let found = 0
end
if replica_start_one < 0
  let found = 0
end
if data_start_zero < 0
  let found = 0
end
if replica_start_zero < 0
  let found = 0
end
if rbl_one < 0
  let found = 0
end
if rbl_zero < 0
  let found = 0
end
if sn_one < 0
  let found = 0
end
if sn_zero < 0
  let found = 0
end

if found > 0
  let replica_one_ns = (t_replica_one - t_rwl_one) * 1e9
  let data_one_ns = (t_data_one - t_rwl_one) * 1e9
  let swing_one_mv = (data_start_one - rbl_one) * 1e3
  let swing_zero_mv = (data_start_zero - rbl_zero) * 1e3
  echo "sn_one_v = $&sn_one"
  echo "sn_zero_v = $&sn_zero"
  echo "replica_one_ns = $&replica_one_ns"
  echo "data_one_ns = $&data_one_ns"
  echo "swing_one_mv = $&swing_one_mv"
  echo "swing_zero_mv = $&swing_zero_mv"
  if swing_zero_mv > 0
    let read_ratio = swing_one_mv / swing_zero_mv
    echo "far_read_ratio = $&read_ratio"
  else
    echo "gc_array_read: the 0 did not discharge its bitline, so no ratio is printed"
  end
else
  echo "gc_array_read: a measure found no event, so no figure is printed"
end
.endc
.end

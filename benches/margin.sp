* margin: a word read after the table's longest interval, twice back to back, then a row never written
* Column 0 holds a 1 through a write device 4.5 sigma leakier than typical, and column 1 a 0
* through one 4.5 sigma weaker, which leaves the 0 highest. Both shifts are made by alter on
* the devices' delvto, by 4.5 x 5.856 mV / sqrt(0.42 um x 0.75 um) = 46.9 mV. benches/margin.py
* finds the two devices in the netlist, schematic or extracted, and fills in LEAKY_DEVICE and
* WEAK_DEVICE.

.param hold_us = 52.1

Vsup vdd 0 {vdd}
Vcore vdd_core 0 {vdd}

* sense reference 200 mV below VDD through an SoC reference's source resistance
Vreference vref_src 0 {vdd - 0.2}
Rreference vref_src vref 2k

* edges: write row 5 at 10 ns, hold, read row 5 twice, read row 9 (never written)
.param tread = {30n + hold_us * 1u}
.csparam tstop = {30n + hold_us * 1u + 70n}
Vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0
+ {tread} 0 {tread + 0.1n} {vdd} {tread + 10n} {vdd} {tread + 10.1n} 0
+ {tread + 20n} 0 {tread + 20.1n} {vdd} {tread + 30n} {vdd} {tread + 30.1n} 0
+ {tread + 40n} 0 {tread + 40.1n} {vdd} {tread + 50n} {vdd} {tread + 50.1n} 0)
Ven en_src 0 {vdd}
Vwe we_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
Vre re_src 0 pwl(0 0 25n 0 25.1n {vdd})
* row 5 is 0101, row 9 is 1001
Vaddr0 addr0_src 0 {vdd}
Vaddr1 addr1_src 0 0
Vaddr2 addr2_src 0 pwl(0 {vdd} {tread + 31n} {vdd} {tread + 31.1n} 0)
Vaddr3 addr3_src 0 pwl(0 0 {tread + 31n} 0 {tread + 31.1n} {vdd})
* 0x5555: a 1 in every even column
Vd_even d_even_src 0 {vdd}
Vd_odd d_odd_src 0 0

* inputs through kit buffers
Xclk_drive clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xen_drive en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xwe_drive we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Xre_drive re_src 0 0 vdd vdd re sky130_fd_sc_hd__buf_2
Xaddr0_drive addr0_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
Xaddr1_drive addr1_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
Xaddr2_drive addr2_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
Xaddr3_drive addr3_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
Xd_even_drive d_even_src 0 0 vdd vdd d_even sky130_fd_sc_hd__buf_8
Xd_odd_drive d_odd_src 0 0 vdd vdd d_odd sky130_fd_sc_hd__buf_8

Xmem clk en addr0 addr1 addr2 addr3 we re 0
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd_core 0 mem_core

.include ../circuits/mem_core.sp

* row 9 never written, its replica cell left at 0 V from power-up, so only the falling
* clock edge can end its read
.ic v(xmem.xarray.sn_rep_r9)=0

.option trtol=1
.save v(clk) v(q0) v(q1) v(xmem.sae) v(xmem.rwl5) v(xmem.rwl9) v(xmem.xsense0.vref_column)
+ v(xmem.rbl0) v(xmem.rbl1) v(xmem.rbl2) v(xmem.rbl3) v(xmem.rbl4) v(xmem.rbl5) v(xmem.rbl6) v(xmem.rbl7)
+ v(xmem.rbl8) v(xmem.rbl9) v(xmem.rbl10) v(xmem.rbl11) v(xmem.rbl12) v(xmem.rbl13) v(xmem.rbl14) v(xmem.rbl15)
.control
* the leaky 1 and the high 0
let shift = 4.5 * 5.856e-3 / sqrt(0.42 * 0.75)
let leaky = @LEAKY_DEVICE[delvto] + shift
let weak = @WEAK_DEVICE[delvto] - shift
alter @LEAKY_DEVICE[delvto] = leaky
alter @WEAK_DEVICE[delvto] = weak

tran 1n $&tstop 0 100n
* the read of the leaky 1 and the high 0, for the datasheet's plot
wrdata margin_read.txt v(clk) v(xmem.sae) v(xmem.xsense0.vref_column) v(xmem.rbl0) v(xmem.rbl1)
let missing = 0
let supply = 0
meas tran supply find v(clk) at=15n
let half = supply / 2

* margins of every column at the SAE edges of the two reads of row 5
let errors = 0
let worst = 1
foreach edge 2 3
  let t_edge = 0
  let t_sae = 0
  meas tran t_edge when v(clk)=half rise=$edge
  meas tran t_sae when v(xmem.sae)=half rise=1 from=t_edge
  if t_edge = 0 | t_sae = 0
    let missing = missing + 1
  end
  let reference = 0
  meas tran reference find v(xmem.xsense0.vref_column) at=t_sae
  let read_worst = 1
  let read_zero = 1
  let read_one = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bitline = -1
    meas tran bitline find v(xmem.rbl$bit) at=t_sae
    if bitline < 0
      let missing = missing + 1
    end
    let margin = bitline - reference
    if $bit % 2 = 0
      let margin = reference - bitline
    end
    if margin < read_worst
      let read_worst = margin
    end
    if $bit % 2 = 0 & margin < read_one
      let read_one = margin
    end
    if $bit % 2 = 1 & margin < read_zero
      let read_zero = margin
    end
  end
  let q_one = -1
  let q_zero = -1
  meas tran q_one find v(q0) at=t_edge+19n
  meas tran q_zero find v(q1) at=t_edge+19n
  if q_one < 0 | q_zero < 0
    let missing = missing + 1
  end
  if q_one < half
    let errors = errors + 1
  end
  if q_zero > half
    let errors = errors + 1
  end
  let read_worst_mv = read_worst * 1e3
  let read_zero_mv = read_zero * 1e3
  let read_one_mv = read_one * 1e3
  if $edge = 2
    echo "margin_first_mv = $&read_worst_mv"
    echo "margin_zero_first_mv = $&read_zero_mv"
    echo "margin_one_first_mv = $&read_one_mv"
  else
    echo "margin_second_mv = $&read_worst_mv"
    echo "margin_zero_second_mv = $&read_zero_mv"
    echo "margin_one_second_mv = $&read_one_mv"
  end
  if read_worst < worst
    let worst = read_worst
  end
end
echo "read_errors = $&errors"

* row 9 was never written: SAE must still fire and RWL end by the falling edge
let t_edge = 0
let t_sae = 0
let t_rwl_end = 0
meas tran t_edge when v(clk)=half rise=4
meas tran t_sae when v(xmem.sae)=half rise=1 from=t_edge
meas tran t_rwl_end when v(xmem.rwl9)=half rise=1 from=t_edge
if t_edge = 0 | t_sae = 0 | t_rwl_end = 0
  let missing = missing + 1
else
  let unwritten_sae_ns = (t_sae - t_edge) * 1e9
  let unwritten_rwl_end_ns = (t_rwl_end - t_edge) * 1e9
  echo "unwritten_sae_ns = $&unwritten_sae_ns"
  echo "unwritten_rwl_end_ns = $&unwritten_rwl_end_ns"
end

* A wrong read shows as a negative margin, so the figure stands whenever every measure exists.
echo "missing_measures = $&missing"
if missing = 0
  let read_margin_mv = worst * 1e3
  echo "read_margin_mv = $&read_margin_mv"
end
.endc

.end

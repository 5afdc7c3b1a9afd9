* hold_disturbed: a word held while another word is written with 1s every cycle, then read
* Row 5 is written with 0x5555, then row 6 is written with 0xFFFF on every clock for the
* hold, so every write bitline sits high for nearly the whole interval. Column 1 of row 5
* holds its 0 through a write device 4.5 sigma weaker than typical (the highest 0), column 0
* its 1 through one 4.5 sigma leakier. benches/margin.py fills in LEAKY_DEVICE and WEAK_DEVICE.

.param hold_cycles = 1900

Vsup vdd 0 {vdd}
Vcore vdd_core 0 {vdd}

* sense reference 200 mV below VDD through an SoC reference's source resistance
Vreference vref_src 0 {vdd - 0.2}
Rreference vref_src vref 2k

* rising edges at 10 ns + k x 20 ns; inputs change 5 ns after each falling edge
.param tread = {10n + (hold_cycles + 1) * 20n}
.csparam tstop = {10n + (hold_cycles + 1) * 20n + 19.5n}
.csparam tlast = {10n + (hold_cycles + 1) * 20n - 5n}
Vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Ven en_src 0 {vdd}
Vwe we_src 0 pwl(0 {vdd} {tread - 5n} {vdd} {tread - 4.9n} 0)
Vre re_src 0 pwl(0 0 {tread - 5n} 0 {tread - 4.9n} {vdd})
* row 5 (0101) first and last, row 6 (0110) in between
Vaddr0 addr0_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 {tread - 5n} 0 {tread - 4.9n} {vdd})
Vaddr1 addr1_src 0 pwl(0 0 25n 0 25.1n {vdd} {tread - 5n} {vdd} {tread - 4.9n} 0)
Vaddr2 addr2_src 0 {vdd}
Vaddr3 addr3_src 0 0
* 0x5555 first, then all 1s
Vd_even d_even_src 0 {vdd}
Vd_odd d_odd_src 0 pwl(0 0 25n 0 25.1n {vdd})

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

.save v(clk) v(q0) v(q1) v(q3) v(xmem.sae) v(xmem.xsense0.vref_column)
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
let missing = 0
let supply = 0
meas tran supply find v(clk) at=15n
let half = supply / 2

* margins of every column at the read's SAE edge
let t_edge = 0
let t_sae = 0
meas tran t_edge when v(clk)=half rise=1 from=$&tlast
meas tran t_sae when v(xmem.sae)=half rise=1 from=t_edge
if t_edge = 0 | t_sae = 0
  let missing = missing + 1
end
let reference = 0
meas tran reference find v(xmem.xsense0.vref_column) at=t_sae
let worst = 1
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
  if margin < worst
    let worst = margin
  end
end
let q_one = -1
let q_zero = -1
let q_other_zero = -1
meas tran q_one find v(q0) at=t_edge+19n
meas tran q_zero find v(q1) at=t_edge+19n
meas tran q_other_zero find v(q3) at=t_edge+19n
if q_one < 0 | q_zero < 0 | q_other_zero < 0
  let missing = missing + 1
end
let errors = 0
if q_one < half
  let errors = errors + 1
end
if q_zero > half | q_other_zero > half
  let errors = errors + 1
end

echo "missing_measures = $&missing"
if missing = 0
  let disturbed_margin_mv = worst * 1e3
  let disturbed_hold_us = (t_edge - 10n) * 1e6
  echo "disturbed_hold_us = $&disturbed_hold_us"
  echo "disturbed_margin_mv = $&disturbed_margin_mv"
  echo "disturbed_read_errors = $&errors"
end
.endc

.end

* model_write: written levels of a 1 and a 0, and the array's idle bias after a write
* Row 5 is written with 0x5555 at 10 ns and the clock then stops. The write devices of columns 2
* and 3 are shifted 20 mV toward off and those of columns 4 and 5 20 mV toward on, which gives the
* slope of each written level against the write device's threshold. benches/model.py fills in the
* four device names.

Vsup vdd 0 {vdd}
Vcore vdd_core 0 {vdd}

* sense reference 200 mV below VDD through an SoC reference's source resistance
Vreference vref_src 0 {vdd - 0.2}
Rreference vref_src vref 2k

* one write of row 5 (0101) at 10 ns, then idle with the clock low
Vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
Ven en_src 0 {vdd}
Vwe we_src 0 {vdd}
Vre re_src 0 0
Vaddr0 addr0_src 0 {vdd}
Vaddr1 addr1_src 0 0
Vaddr2 addr2_src 0 {vdd}
Vaddr3 addr3_src 0 0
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

.option trtol=1
.save v(xmem.xarray.sn_r5_c0) v(xmem.xarray.sn_r5_c1) v(xmem.xarray.sn_r5_c2) v(xmem.xarray.sn_r5_c3)
+ v(xmem.xarray.sn_r5_c4) v(xmem.xarray.sn_r5_c5) v(xmem.wwl5) v(xmem.rwl5) v(xmem.wbl0) v(xmem.rbl0)
+ v(xmem.wbl_rep) v(xmem.rbl_rep)
.control
let shift = 0.02
let up_one = @UP_ONE[delvto] - shift
let up_zero = @UP_ZERO[delvto] - shift
let down_one = @DOWN_ONE[delvto] + shift
let down_zero = @DOWN_ZERO[delvto] + shift
alter @UP_ONE[delvto] = up_one
alter @UP_ZERO[delvto] = up_zero
alter @DOWN_ONE[delvto] = down_one
alter @DOWN_ZERO[delvto] = down_zero

tran 0.1n 1u 0 10n

* written levels 18 ns after the write edge, when WWL and WBL have long returned
let missing = 0
foreach name xarray.sn_r5_c0 xarray.sn_r5_c1 xarray.sn_r5_c2 xarray.sn_r5_c3 xarray.sn_r5_c4 xarray.sn_r5_c5
  let level = -10
  meas tran level find v(xmem.$name) at=28n
  if level < -5
    let missing = missing + 1
  end
  echo "level $name = $&level"
end

* idle bias after 1 us with the clock stopped
foreach name wwl5 rwl5 wbl0 rbl0 wbl_rep rbl_rep
  let level = -10
  meas tran level find v(xmem.$name) at=1u
  if level < -5
    let missing = missing + 1
  end
  echo "level $name = $&level"
end
echo "missing_measures = $&missing"
.endc

.end

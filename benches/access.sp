* access: read access at the macro's pins, from the CLK edge to Q

Vsup vdd 0 {vdd}

* sense reference 200 mV below VDD through an SoC reference's source resistance
Vreference vref_src 0 {vdd - 0.2}
Rreference vref_src vref 2k

* pins driven by kit buffers, edges near 100 ps; the clock stops low after its sixth edge
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 6)
Xclk_drive clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* commands at the six edges: write row 5, write row 10, refresh row 5, read row 10,
* read row 5, read row 10; each input changes 1 ns after an edge
Ven en_src 0 {vdd}
Xen_drive en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vwe we_src 0 pwl(0 {vdd} 31n {vdd} 31.1n 0)
Xwe_drive we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Vre re_src 0 pwl(0 0 51n 0 51.1n {vdd})
Xre_drive re_src 0 0 vdd vdd re sky130_fd_sc_hd__buf_2
Vrefresh refresh_src 0 pwl(0 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n 0)
Xrefresh_drive refresh_src 0 0 vdd vdd refresh sky130_fd_sc_hd__buf_2
* row 5 is 0101 and row 10 is 1010, so ADDR0 and ADDR2 share a wave, as do ADDR1 and ADDR3
Vaddr_a addr_a_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n 0 71n 0 71.1n {vdd} 91n {vdd} 91.1n 0)
Vaddr_b addr_b_src 0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0 51n 0 51.1n {vdd} 71n {vdd} 71.1n 0 91n 0 91.1n {vdd})
Xaddr0_drive addr_a_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
Xaddr1_drive addr_b_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
Xaddr2_drive addr_a_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
Xaddr3_drive addr_b_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2

* D is 0x5555 for the first write and 0xaaaa for the second
Vd_even d_even_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0)
Vd_odd d_odd_src 0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0)
Xd_even_drive d_even_src 0 0 vdd vdd d_even sky130_fd_sc_hd__buf_8
Xd_odd_drive d_odd_src 0 0 vdd vdd d_odd sky130_fd_sc_hd__buf_8

* detector idle: DET_EN, KICK and CODE low
Xlow_drive 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

Xtop clk en addr0 addr1 addr2 addr3 we re refresh
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ low low low low low low low vref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 hold vdd 0 rasp_keeper

* every Q drives one kit buffer
Xq0_load q0 0 0 vdd vdd q0_out sky130_fd_sc_hd__buf_2
Xq1_load q1 0 0 vdd vdd q1_out sky130_fd_sc_hd__buf_2
Xq2_load q2 0 0 vdd vdd q2_out sky130_fd_sc_hd__buf_2
Xq3_load q3 0 0 vdd vdd q3_out sky130_fd_sc_hd__buf_2
Xq4_load q4 0 0 vdd vdd q4_out sky130_fd_sc_hd__buf_2
Xq5_load q5 0 0 vdd vdd q5_out sky130_fd_sc_hd__buf_2
Xq6_load q6 0 0 vdd vdd q6_out sky130_fd_sc_hd__buf_2
Xq7_load q7 0 0 vdd vdd q7_out sky130_fd_sc_hd__buf_2
Xq8_load q8 0 0 vdd vdd q8_out sky130_fd_sc_hd__buf_2
Xq9_load q9 0 0 vdd vdd q9_out sky130_fd_sc_hd__buf_2
Xq10_load q10 0 0 vdd vdd q10_out sky130_fd_sc_hd__buf_2
Xq11_load q11 0 0 vdd vdd q11_out sky130_fd_sc_hd__buf_2
Xq12_load q12 0 0 vdd vdd q12_out sky130_fd_sc_hd__buf_2
Xq13_load q13 0 0 vdd vdd q13_out sky130_fd_sc_hd__buf_2
Xq14_load q14 0 0 vdd vdd q14_out sky130_fd_sc_hd__buf_2
Xq15_load q15 0 0 vdd vdd q15_out sky130_fd_sc_hd__buf_2

* pin wire loads
Cclk_pin clk 0 10f
Cq0_pin q0 0 5f

.include ../circuits/rasp_keeper.sp

.option trtol=1
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xtop.xmem.rbl0) v(xtop.xmem.rbl1) v(xtop.xmem.rbl_rep) v(xtop.xmem.sae) v(xtop.xmem.wwl5) v(xtop.xmem.wbl0)
+ v(xtop.xmem.xsense0.vref_column) v(xtop.xmem.rwl5)
.control
tran 100p 150n
let supply = 0
meas tran supply find v(clk) at=15n
let half = supply / 2
let low = supply / 10
let missing = 0

* write of 0x5555 to row 5 at the first edge: WWL closes, then WBL returns to 0 V
let t_edge_write = 0
meas tran t_edge_write when v(clk)=half rise=1
let t_wwl_close = 0
meas tran t_wwl_close when v(xtop.xmem.wwl5)=half rise=1 from=t_edge_write
let t_wbl_return = 0
meas tran t_wbl_return when v(xtop.xmem.wbl0)=low fall=1 from=t_edge_write
if t_edge_write = 0 | t_wwl_close = 0 | t_wbl_return = 0
  let missing = missing + 1
else
  let write_wwl_close_ns = (t_wwl_close - t_edge_write) * 1e9
  let write_wbl_return_ns = (t_wbl_return - t_edge_write) * 1e9
  echo "write_wwl_close_ns = $&write_wwl_close_ns"
  echo "write_wbl_return_ns = $&write_wbl_return_ns"
end

* refresh of row 5 at the third edge
let t_edge_refresh = 0
meas tran t_edge_refresh when v(clk)=half rise=3
let t_refresh_sae = 0
meas tran t_refresh_sae when v(xtop.xmem.sae)=half rise=1 from=t_edge_refresh
let t_refresh_wwl = 0
meas tran t_refresh_wwl when v(xtop.xmem.wwl5)=half rise=1 from=t_refresh_sae
let t_refresh_wbl = 0
meas tran t_refresh_wbl when v(xtop.xmem.wbl0)=low fall=1 from=t_refresh_sae
if t_edge_refresh = 0 | t_refresh_sae = 0 | t_refresh_wwl = 0 | t_refresh_wbl = 0
  let missing = missing + 1
else
  let refresh_sae_ns = (t_refresh_sae - t_edge_refresh) * 1e9
  let refresh_wwl_close_ns = (t_refresh_wwl - t_edge_refresh) * 1e9
  let refresh_wbl_return_ns = (t_refresh_wbl - t_edge_refresh) * 1e9
  echo "refresh_sae_ns = $&refresh_sae_ns"
  echo "refresh_wwl_close_ns = $&refresh_wwl_close_ns"
  echo "refresh_wbl_return_ns = $&refresh_wbl_return_ns"
end

* Q after each refresh and read, 1 ns before the next edge
let errors = 0
foreach edge 3 4 5 6
  let t_check = 0
  meas tran t_check when v(clk)=half rise=$edge
  if t_check = 0
    let missing = missing + 1
  end
  let t_strobe = t_check + 19e-9
  let row_five = 1
  if $edge = 4 | $edge = 6
    let row_five = 0
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q_now = -1
    meas tran q_now find v(q$bit) at=t_strobe
    if q_now < 0
      let missing = missing + 1
    end
    let expect_one = row_five
    if $bit % 2 = 1
      let expect_one = 1 - row_five
    end
    if expect_one = 1 & q_now < half
      let errors = errors + 1
    end
    if expect_one = 0 & q_now > half
      let errors = errors + 1
    end
  end
end
echo "read_errors = $&errors"

* access of a 1 (row 5 at the fifth edge) and a 0 (row 10 at the sixth), CLK pin to Q pin
let t_edge_one = 0
meas tran t_edge_one when v(clk)=half rise=5
let t_q_one = 0
meas tran t_q_one when v(q0)=half rise=1 from=t_edge_one
let t_edge_zero = 0
meas tran t_edge_zero when v(clk)=half rise=6
let t_q_zero = 0
meas tran t_q_zero when v(q0)=half fall=1 from=t_edge_zero
if t_edge_one = 0 | t_q_one = 0 | t_edge_zero = 0 | t_q_zero = 0
  let missing = missing + 1
end

* bitline swing at SAE while reading row 5
let t_sae = 0
meas tran t_sae when v(xtop.xmem.sae)=half rise=1 from=t_edge_one
let rbl_one = 0
meas tran rbl_one find v(xtop.xmem.rbl0) at=t_sae
let rbl_zero = 0
meas tran rbl_zero find v(xtop.xmem.rbl1) at=t_sae
let rbl_replica = 0
meas tran rbl_replica find v(xtop.xmem.rbl_rep) at=t_sae
let reference = 0
meas tran reference find v(xtop.xmem.xsense0.vref_column) at=t_sae
if t_sae = 0
  let missing = missing + 1
else
  let swing_one_mv = (supply - rbl_one) * 1e3
  let swing_zero_mv = (supply - rbl_zero) * 1e3
  let swing_replica_mv = (supply - rbl_replica) * 1e3
  let margin_one_mv = (reference - rbl_one) * 1e3
  let margin_zero_mv = (rbl_zero - reference) * 1e3
  echo "swing_one_mv = $&swing_one_mv"
  echo "swing_zero_mv = $&swing_zero_mv"
  echo "swing_replica_mv = $&swing_replica_mv"
  echo "fresh_margin_one_mv = $&margin_one_mv"
  echo "fresh_margin_zero_mv = $&margin_zero_mv"
end

* The figure stands only when every measure behind it exists and every read was right.
echo "missing_measures = $&missing"
if missing = 0 & errors = 0
  let access_one_ns = (t_q_one - t_edge_one) * 1e9
  let access_zero_ns = (t_q_zero - t_edge_zero) * 1e9
  let read_access_ns = access_one_ns
  if access_zero_ns > access_one_ns
    let read_access_ns = access_zero_ns
  end
  echo "access_one_ns = $&access_one_ns"
  echo "access_zero_ns = $&access_zero_ns"
  echo "read_access_ns = $&read_access_ns"
end
.endc

.end

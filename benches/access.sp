* access: read access at the macro's pins, from the CLK edge to the last Q pin

Vsup vdd 0 {vdd}

* the SoC's own supply, for the pin drivers and the output loads
Vsoc vsoc 0 {vdd}

* sense reference 200 mV below VDD through an SoC reference's source resistance
Vreference vref_src 0 {vdd - 0.2}
Rreference vref_src vref 2k

* The clock has twelve rising edges, 20 ns apart from 10 ns, and stops low. Every input changes
* at the falling edge before the edge that takes it. The edges write FFFF to row 5, 0000 to row
* 10, 5555 to row 3 and AAAA to row 12, read row 12, refresh row 5, which must leave Q alone, then
* read rows 10, 5, 12, 5, 3 and 12, so that each word is read after a different one.
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 12)
Ven en_src 0 {vdd}
Vwe we_src 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
Vrefresh refresh_src 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
Vre re_src 0 pwl(0 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd})
Vaddr0 addr0_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd} 120n
+ {vdd} 120.1n 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 180n 0 180.1n {vdd} 220n {vdd} 220.1n 0)
Vaddr1 addr1_src 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0 200n 0
+ 200.1n {vdd} 220n {vdd} 220.1n 0)
Vaddr2 addr2_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd}
+ 200n {vdd} 200.1n 0 220n 0 220.1n {vdd})
Vaddr3 addr3_src 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 120n 0
+ 120.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0 220n 0 220.1n {vdd})

* D: the even bits and the odd bits each take one wave
Vd_even d_even_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
Vd_odd d_odd_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd})

* every pin driven by a kit buffer on the SoC's supply; the detector idles with DET_EN, KICK and
* CODE low
Xclk_drive clk_src 0 0 vsoc vsoc clk sky130_fd_sc_hd__buf_4
Xen_drive en_src 0 0 vsoc vsoc en sky130_fd_sc_hd__buf_1
Xwe_drive we_src 0 0 vsoc vsoc we sky130_fd_sc_hd__buf_1
Xre_drive re_src 0 0 vsoc vsoc re sky130_fd_sc_hd__buf_1
Xrefresh_drive refresh_src 0 0 vsoc vsoc refresh sky130_fd_sc_hd__buf_1
Xaddr0_drive addr0_src 0 0 vsoc vsoc addr0 sky130_fd_sc_hd__buf_1
Xaddr1_drive addr1_src 0 0 vsoc vsoc addr1 sky130_fd_sc_hd__buf_1
Xaddr2_drive addr2_src 0 0 vsoc vsoc addr2 sky130_fd_sc_hd__buf_1
Xaddr3_drive addr3_src 0 0 vsoc vsoc addr3 sky130_fd_sc_hd__buf_1
Xd0_drive d_even_src 0 0 vsoc vsoc d0 sky130_fd_sc_hd__buf_1
Xd1_drive d_odd_src 0 0 vsoc vsoc d1 sky130_fd_sc_hd__buf_1
Xd2_drive d_even_src 0 0 vsoc vsoc d2 sky130_fd_sc_hd__buf_1
Xd3_drive d_odd_src 0 0 vsoc vsoc d3 sky130_fd_sc_hd__buf_1
Xd4_drive d_even_src 0 0 vsoc vsoc d4 sky130_fd_sc_hd__buf_1
Xd5_drive d_odd_src 0 0 vsoc vsoc d5 sky130_fd_sc_hd__buf_1
Xd6_drive d_even_src 0 0 vsoc vsoc d6 sky130_fd_sc_hd__buf_1
Xd7_drive d_odd_src 0 0 vsoc vsoc d7 sky130_fd_sc_hd__buf_1
Xd8_drive d_even_src 0 0 vsoc vsoc d8 sky130_fd_sc_hd__buf_1
Xd9_drive d_odd_src 0 0 vsoc vsoc d9 sky130_fd_sc_hd__buf_1
Xd10_drive d_even_src 0 0 vsoc vsoc d10 sky130_fd_sc_hd__buf_1
Xd11_drive d_odd_src 0 0 vsoc vsoc d11 sky130_fd_sc_hd__buf_1
Xd12_drive d_even_src 0 0 vsoc vsoc d12 sky130_fd_sc_hd__buf_1
Xd13_drive d_odd_src 0 0 vsoc vsoc d13 sky130_fd_sc_hd__buf_1
Xd14_drive d_even_src 0 0 vsoc vsoc d14 sky130_fd_sc_hd__buf_1
Xd15_drive d_odd_src 0 0 vsoc vsoc d15 sky130_fd_sc_hd__buf_1
Xlow_drive 0 0 0 vsoc vsoc low sky130_fd_sc_hd__buf_1

Xtop clk en addr0 addr1 addr2 addr3 we re refresh
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ low low low low low low low vref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 hold vdd 0 rasp_keeper

* every output drives one kit gate on the SoC's side and 10 fF of wire
Xhold_load hold 0 0 vsoc vsoc hold_out sky130_fd_sc_hd__inv_1
Xq0_load q0 0 0 vsoc vsoc q0_out sky130_fd_sc_hd__inv_1
Xq1_load q1 0 0 vsoc vsoc q1_out sky130_fd_sc_hd__inv_1
Xq2_load q2 0 0 vsoc vsoc q2_out sky130_fd_sc_hd__inv_1
Xq3_load q3 0 0 vsoc vsoc q3_out sky130_fd_sc_hd__inv_1
Xq4_load q4 0 0 vsoc vsoc q4_out sky130_fd_sc_hd__inv_1
Xq5_load q5 0 0 vsoc vsoc q5_out sky130_fd_sc_hd__inv_1
Xq6_load q6 0 0 vsoc vsoc q6_out sky130_fd_sc_hd__inv_1
Xq7_load q7 0 0 vsoc vsoc q7_out sky130_fd_sc_hd__inv_1
Xq8_load q8 0 0 vsoc vsoc q8_out sky130_fd_sc_hd__inv_1
Xq9_load q9 0 0 vsoc vsoc q9_out sky130_fd_sc_hd__inv_1
Xq10_load q10 0 0 vsoc vsoc q10_out sky130_fd_sc_hd__inv_1
Xq11_load q11 0 0 vsoc vsoc q11_out sky130_fd_sc_hd__inv_1
Xq12_load q12 0 0 vsoc vsoc q12_out sky130_fd_sc_hd__inv_1
Xq13_load q13 0 0 vsoc vsoc q13_out sky130_fd_sc_hd__inv_1
Xq14_load q14 0 0 vsoc vsoc q14_out sky130_fd_sc_hd__inv_1
Xq15_load q15 0 0 vsoc vsoc q15_out sky130_fd_sc_hd__inv_1
Chold_wire hold 0 10f
Cq0_wire q0 0 10f
Cq1_wire q1 0 10f
Cq2_wire q2 0 10f
Cq3_wire q3 0 10f
Cq4_wire q4 0 10f
Cq5_wire q5 0 10f
Cq6_wire q6 0 10f
Cq7_wire q7 0 10f
Cq8_wire q8 0 10f
Cq9_wire q9 0 10f
Cq10_wire q10 0 10f
Cq11_wire q11 0 10f
Cq12_wire q12 0 10f
Cq13_wire q13 0 10f
Cq14_wire q14 0 10f
Cq15_wire q15 0 10f
Cclk_wire clk 0 10f

.include ../circuits/rasp_keeper.sp

.option trtol=1
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xtop.xmem.rbl0) v(xtop.xmem.rbl1) v(xtop.xmem.rbl_rep) v(xtop.xmem.sae) v(xtop.xmem.wwl5) v(xtop.xmem.wbl0)
+ v(xtop.xmem.xsense0.vref_column) v(xtop.xmem.swung) v(xtop.xmem.rwl_en) v(xtop.xmem.go_read) v(xtop.mem_clk)
.control
tran 25p 250n
let supply = 0
meas tran supply find v(clk) at=15n
let half = supply / 2
let low = supply / 10
let missing = 0

* write of FFFF to row 5 at the first edge: WWL closes, then WBL returns to 0 V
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

* refresh of row 5 at the sixth edge
let t_edge_refresh = 0
meas tran t_edge_refresh when v(clk)=half rise=6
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

* The word on Q after each edge from the first read on, as its even and odd bits (1 for a 1): the
* read of row 12, the refresh, which leaves Q alone, then the six timed reads. Row 5 holds FFFF,
* row 10 0000, row 3 5555 and row 12 AAAA.
let even_bits = vector(13)
let odd_bits = vector(13)
let even_bits[5] = 0
let odd_bits[5] = 1
let even_bits[6] = 0
let odd_bits[6] = 1
let even_bits[7] = 0
let odd_bits[7] = 0
let even_bits[8] = 1
let odd_bits[8] = 1
let even_bits[9] = 0
let odd_bits[9] = 1
let even_bits[10] = 1
let odd_bits[10] = 1
let even_bits[11] = 1
let odd_bits[11] = 0
let even_bits[12] = 0
let odd_bits[12] = 1

* Q 1 ns before the next edge, and in each timed read the time of the last Q pin to cross VDD/2
let errors = 0
let read_access_ns = 0
let access = vector(13)
foreach edge 5 6 7 8 9 10 11 12
  let t_edge = 0
  meas tran t_edge when v(clk)=half rise=$edge
  if t_edge = 0
    let missing = missing + 1
  end
  let t_strobe = t_edge + 19e-9
  let t_last = t_edge
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let expect_one = even_bits[$edge]
    let before_one = even_bits[$edge - 1]
    if $bit % 2 = 1
      let expect_one = odd_bits[$edge]
      let before_one = odd_bits[$edge - 1]
    end
    let q_now = -1
    meas tran q_now find v(q$bit) at=t_strobe
    if q_now < 0
      let missing = missing + 1
    end
    if expect_one = 1 & q_now < half
      let errors = errors + 1
    end
    if expect_one = 0 & q_now > half
      let errors = errors + 1
    end
    if $edge > 6 & expect_one = 1 & before_one = 0
      let t_cross = 0
      meas tran t_cross when v(q$bit)=half rise=1 from=t_edge
      if t_cross = 0
        let missing = missing + 1
      end
      if t_cross > t_last
        let t_last = t_cross
      end
    end
    if $edge > 6 & expect_one = 0 & before_one = 1
      let t_cross = 0
      meas tran t_cross when v(q$bit)=half fall=1 from=t_edge
      if t_cross = 0
        let missing = missing + 1
      end
      if t_cross > t_last
        let t_last = t_cross
      end
    end
  end
  let access[$edge] = (t_last - t_edge) * 1e9
  if access[$edge] > read_access_ns
    let read_access_ns = access[$edge]
  end
end
echo "read_errors = $&errors"

* the internal events of the read of FFFF after AAAA, at the tenth edge
let t_edge_ones = 0
meas tran t_edge_ones when v(clk)=half rise=10
let t_mem_clk = 0
meas tran t_mem_clk when v(xtop.mem_clk)=half rise=1 from=t_edge_ones
let t_go_read = 0
meas tran t_go_read when v(xtop.xmem.go_read)=half rise=1 from=t_edge_ones
let t_rwl_en = 0
meas tran t_rwl_en when v(xtop.xmem.rwl_en)=half rise=1 from=t_edge_ones
let t_swung = 0
meas tran t_swung when v(xtop.xmem.swung)=half rise=1 from=t_edge_ones
let t_sae_ones = 0
meas tran t_sae_ones when v(xtop.xmem.sae)=half rise=1 from=t_edge_ones
if t_edge_ones = 0 | t_mem_clk = 0 | t_go_read = 0 | t_rwl_en = 0 | t_swung = 0 | t_sae_ones = 0
  let missing = missing + 1
else
  let ones_mem_clk_ns = (t_mem_clk - t_edge_ones) * 1e9
  let ones_go_read_ns = (t_go_read - t_edge_ones) * 1e9
  let ones_rwl_en_ns = (t_rwl_en - t_edge_ones) * 1e9
  let ones_swung_ns = (t_swung - t_edge_ones) * 1e9
  let ones_sae_ns = (t_sae_ones - t_edge_ones) * 1e9
  echo "ones_mem_clk_ns = $&ones_mem_clk_ns"
  echo "ones_go_read_ns = $&ones_go_read_ns"
  echo "ones_rwl_en_ns = $&ones_rwl_en_ns"
  echo "ones_swung_ns = $&ones_swung_ns"
  echo "ones_sae_ns = $&ones_sae_ns"
end

* bitline swing at SAE while reading row 3 (5555), a 1 on RBL0 and a 0 on RBL1
let t_edge_check = 0
meas tran t_edge_check when v(clk)=half rise=11
let t_sae = 0
meas tran t_sae when v(xtop.xmem.sae)=half rise=1 from=t_edge_check
let rbl_one = 0
meas tran rbl_one find v(xtop.xmem.rbl0) at=t_sae
let rbl_zero = 0
meas tran rbl_zero find v(xtop.xmem.rbl1) at=t_sae
let rbl_replica = 0
meas tran rbl_replica find v(xtop.xmem.rbl_rep) at=t_sae
let reference = 0
meas tran reference find v(xtop.xmem.xsense0.vref_column) at=t_sae
if t_edge_check = 0 | t_sae = 0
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

* The figures stand only when every measure behind them exists and every read was right.
echo "missing_measures = $&missing"
if missing = 0 & errors = 0
  let access_zeros_ns = access[7]
  let access_ones_ns = access[8]
  let access_alternate_ns = access[9]
  let access_ones_after_alternate_ns = access[10]
  let access_checkerboard_ns = access[11]
  let access_alternate_after_checkerboard_ns = access[12]
  echo "access_zeros_ns = $&access_zeros_ns"
  echo "access_ones_ns = $&access_ones_ns"
  echo "access_alternate_ns = $&access_alternate_ns"
  echo "access_ones_after_alternate_ns = $&access_ones_after_alternate_ns"
  echo "access_checkerboard_ns = $&access_checkerboard_ns"
  echo "access_alternate_after_checkerboard_ns = $&access_alternate_after_checkerboard_ns"
  echo "read_access_ns = $&read_access_ns"
end
.endc

.end

* access: read access from the clock edge through the input register

.include ../circuits/mem_core.sp

* the memory has its own supply so that its energy and idle current can be read
Vsup vdd 0 {vdd}
Vcore vdd_core 0 {vdd}

* VREF 200 mV below VDD through the source resistance of an SoC reference
Vreference vref_src 0 {vdd - 0.2}
Rreference vref_src vref 2k

* clock and inputs through kit buffers, edges near 100 ps
* the clock stops low after the sixth rising edge
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 6)
Xclk_buf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* commands at the six edges: write row 5, write row 10, refresh row 5, read row
* 10, read row 5, read row 10; each input changes 1 ns after an edge
Ven en_src 0 pwl(0 {1*vdd})
Xen_buf en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vwe we_src 0 pwl(0 {1*vdd} 31n {1*vdd} 31.1n {0*vdd})
Xwe_buf we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Vre re_src 0 pwl(0 {0*vdd} 51n {0*vdd} 51.1n {1*vdd})
Xre_buf re_src 0 0 vdd vdd re sky130_fd_sc_hd__buf_2
Vref ref_src 0 pwl(0 {0*vdd} 31n {0*vdd} 31.1n {1*vdd} 51n {1*vdd} 51.1n {0*vdd})
Xref_buf ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Vaddr0 addr0_src 0 pwl(0 {1*vdd} 11n {1*vdd} 11.1n {0*vdd} 31n {0*vdd} 31.1n {1*vdd} 51n {1*vdd} 51.1n {0*vdd} 71n {0*vdd} 71.1n {1*vdd} 91n {1*vdd} 91.1n {0*vdd})
Xaddr0_buf addr0_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
Vaddr1 addr1_src 0 pwl(0 {0*vdd} 11n {0*vdd} 11.1n {1*vdd} 31n {1*vdd} 31.1n {0*vdd} 51n {0*vdd} 51.1n {1*vdd} 71n {1*vdd} 71.1n {0*vdd} 91n {0*vdd} 91.1n {1*vdd})
Xaddr1_buf addr1_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
Vaddr2 addr2_src 0 pwl(0 {1*vdd} 11n {1*vdd} 11.1n {0*vdd} 31n {0*vdd} 31.1n {1*vdd} 51n {1*vdd} 51.1n {0*vdd} 71n {0*vdd} 71.1n {1*vdd} 91n {1*vdd} 91.1n {0*vdd})
Xaddr2_buf addr2_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
Vaddr3 addr3_src 0 pwl(0 {0*vdd} 11n {0*vdd} 11.1n {1*vdd} 31n {1*vdd} 31.1n {0*vdd} 51n {0*vdd} 51.1n {1*vdd} 71n {1*vdd} 71.1n {0*vdd} 91n {0*vdd} 91.1n {1*vdd})
Xaddr3_buf addr3_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2

* D is 0x5555 for the first write and 0xaaaa for the second
Vd_even d_even_src 0 pwl(0 {1*vdd} 11n {1*vdd} 11.1n {0*vdd})
Vd_odd d_odd_src 0 pwl(0 {0*vdd} 11n {0*vdd} 11.1n {1*vdd} 31n {1*vdd} 31.1n {0*vdd})
Xd0_buf d_even_src 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xd1_buf d_odd_src 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xd2_buf d_even_src 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xd3_buf d_odd_src 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xd4_buf d_even_src 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xd5_buf d_odd_src 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xd6_buf d_even_src 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xd7_buf d_odd_src 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
Xd8_buf d_even_src 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
Xd9_buf d_odd_src 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
Xd10_buf d_even_src 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
Xd11_buf d_odd_src 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
Xd12_buf d_even_src 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
Xd13_buf d_odd_src 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
Xd14_buf d_even_src 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
Xd15_buf d_odd_src 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2

Xmem clk en addr0 addr1 addr2 addr3 we re ref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd_core 0 mem_core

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

.option klu trtol=1
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(Vcore)
+ v(xmem.rbl0) v(xmem.rbl1) v(xmem.rbl_rep) v(xmem.sae) v(xmem.wwl5) v(xmem.wbl0)
.control
tran 100p 180n
meas tran supply find v(clk) at=15n
let half = supply / 2
let low = supply / 10

* write of 0x5555 to row 5 at the first edge: WWL closes, then WBL returns to 0 V
meas tran t_edge_write when v(clk)=half rise=1
meas tran t_wwl_close when v(xmem.wwl5)=half rise=1 from=t_edge_write
meas tran t_wbl_return when v(xmem.wbl0)=low fall=1 from=t_edge_write
let wwl_close_ns = (t_wwl_close - t_edge_write) * 1e9
let wbl_return_ns = (t_wbl_return - t_edge_write) * 1e9
echo "write_wwl_close_ns = $&wwl_close_ns"
echo "write_wbl_return_ns = $&wbl_return_ns"

* refresh of row 5 at the third edge
meas tran t_edge_refresh when v(clk)=half rise=3
meas tran t_refresh_sae when v(xmem.sae)=half rise=1 from=t_edge_refresh
meas tran t_refresh_wwl when v(xmem.wwl5)=half rise=2
meas tran t_refresh_wbl when v(xmem.wbl0)=low fall=2
let refresh_sae_ns = (t_refresh_sae - t_edge_refresh) * 1e9
let refresh_wwl_close_ns = (t_refresh_wwl - t_edge_refresh) * 1e9
let refresh_wbl_return_ns = (t_refresh_wbl - t_edge_refresh) * 1e9
echo "refresh_sae_ns = $&refresh_sae_ns"
echo "refresh_wwl_close_ns = $&refresh_wwl_close_ns"
echo "refresh_wbl_return_ns = $&refresh_wbl_return_ns"
meas tran refresh_charge integ i(Vcore) from=t_edge_refresh to={t_edge_refresh + 20e-9}
let sweep_energy_pj = -refresh_charge * supply * 16 * 1e12
echo "sweep_energy_pj = $&sweep_energy_pj"

* reads of row 5 (a 1 in column 0) at the fifth edge and row 10 (a 0) at the sixth
meas tran t_edge_one when v(clk)=half rise=5
meas tran t_q_one when v(q0)=half rise=1 from=t_edge_one
meas tran t_edge_zero when v(clk)=half rise=6
meas tran t_q_zero when v(q0)=half fall=1 from=t_edge_zero
let access_one = (t_q_one - t_edge_one) * 1e9
let access_zero = (t_q_zero - t_edge_zero) * 1e9
let read_access_ns = access_one
if access_zero > access_one
  let read_access_ns = access_zero
end
echo "access_one_ns = $&access_one"
echo "access_zero_ns = $&access_zero"
echo "read_access_ns = $&read_access_ns"

* bitline swing at SAE while reading row 5
meas tran t_sae when v(xmem.sae)=half rise=1 from=t_edge_one
meas tran rbl_one find v(xmem.rbl0) at=t_sae
meas tran rbl_zero find v(xmem.rbl1) at=t_sae
meas tran rbl_replica find v(xmem.rbl_rep) at=t_sae
let swing_one_mv = (supply - rbl_one) * 1e3
* two replica cells read together, so a cell with SN at VDD swings half as far
let replica_cell_swing_mv = (supply - rbl_replica) * 1e3 / 2
echo "replica_cell_swing_mv = $&replica_cell_swing_mv"
let swing_zero_mv = (supply - rbl_zero) * 1e3
echo "swing_one_mv = $&swing_one_mv"
echo "swing_zero_mv = $&swing_zero_mv"

* supply current with the clock stopped
meas tran idle_current avg i(Vcore) from=160n to=180n
let idle_current_ua = -idle_current * 1e6
echo "idle_current_ua = $&idle_current_ua"

* read errors, 8 ns after each refresh or read edge
let errors = 0
meas tran q0_at58 find v(q0) at=58n
if q0_at58 < half
  let errors = errors + 1
end
meas tran q1_at58 find v(q1) at=58n
if q1_at58 > half
  let errors = errors + 1
end
meas tran q2_at58 find v(q2) at=58n
if q2_at58 < half
  let errors = errors + 1
end
meas tran q3_at58 find v(q3) at=58n
if q3_at58 > half
  let errors = errors + 1
end
meas tran q4_at58 find v(q4) at=58n
if q4_at58 < half
  let errors = errors + 1
end
meas tran q5_at58 find v(q5) at=58n
if q5_at58 > half
  let errors = errors + 1
end
meas tran q6_at58 find v(q6) at=58n
if q6_at58 < half
  let errors = errors + 1
end
meas tran q7_at58 find v(q7) at=58n
if q7_at58 > half
  let errors = errors + 1
end
meas tran q8_at58 find v(q8) at=58n
if q8_at58 < half
  let errors = errors + 1
end
meas tran q9_at58 find v(q9) at=58n
if q9_at58 > half
  let errors = errors + 1
end
meas tran q10_at58 find v(q10) at=58n
if q10_at58 < half
  let errors = errors + 1
end
meas tran q11_at58 find v(q11) at=58n
if q11_at58 > half
  let errors = errors + 1
end
meas tran q12_at58 find v(q12) at=58n
if q12_at58 < half
  let errors = errors + 1
end
meas tran q13_at58 find v(q13) at=58n
if q13_at58 > half
  let errors = errors + 1
end
meas tran q14_at58 find v(q14) at=58n
if q14_at58 < half
  let errors = errors + 1
end
meas tran q15_at58 find v(q15) at=58n
if q15_at58 > half
  let errors = errors + 1
end
meas tran q0_at78 find v(q0) at=78n
if q0_at78 > half
  let errors = errors + 1
end
meas tran q1_at78 find v(q1) at=78n
if q1_at78 < half
  let errors = errors + 1
end
meas tran q2_at78 find v(q2) at=78n
if q2_at78 > half
  let errors = errors + 1
end
meas tran q3_at78 find v(q3) at=78n
if q3_at78 < half
  let errors = errors + 1
end
meas tran q4_at78 find v(q4) at=78n
if q4_at78 > half
  let errors = errors + 1
end
meas tran q5_at78 find v(q5) at=78n
if q5_at78 < half
  let errors = errors + 1
end
meas tran q6_at78 find v(q6) at=78n
if q6_at78 > half
  let errors = errors + 1
end
meas tran q7_at78 find v(q7) at=78n
if q7_at78 < half
  let errors = errors + 1
end
meas tran q8_at78 find v(q8) at=78n
if q8_at78 > half
  let errors = errors + 1
end
meas tran q9_at78 find v(q9) at=78n
if q9_at78 < half
  let errors = errors + 1
end
meas tran q10_at78 find v(q10) at=78n
if q10_at78 > half
  let errors = errors + 1
end
meas tran q11_at78 find v(q11) at=78n
if q11_at78 < half
  let errors = errors + 1
end
meas tran q12_at78 find v(q12) at=78n
if q12_at78 > half
  let errors = errors + 1
end
meas tran q13_at78 find v(q13) at=78n
if q13_at78 < half
  let errors = errors + 1
end
meas tran q14_at78 find v(q14) at=78n
if q14_at78 > half
  let errors = errors + 1
end
meas tran q15_at78 find v(q15) at=78n
if q15_at78 < half
  let errors = errors + 1
end
meas tran q0_at98 find v(q0) at=98n
if q0_at98 < half
  let errors = errors + 1
end
meas tran q1_at98 find v(q1) at=98n
if q1_at98 > half
  let errors = errors + 1
end
meas tran q2_at98 find v(q2) at=98n
if q2_at98 < half
  let errors = errors + 1
end
meas tran q3_at98 find v(q3) at=98n
if q3_at98 > half
  let errors = errors + 1
end
meas tran q4_at98 find v(q4) at=98n
if q4_at98 < half
  let errors = errors + 1
end
meas tran q5_at98 find v(q5) at=98n
if q5_at98 > half
  let errors = errors + 1
end
meas tran q6_at98 find v(q6) at=98n
if q6_at98 < half
  let errors = errors + 1
end
meas tran q7_at98 find v(q7) at=98n
if q7_at98 > half
  let errors = errors + 1
end
meas tran q8_at98 find v(q8) at=98n
if q8_at98 < half
  let errors = errors + 1
end
meas tran q9_at98 find v(q9) at=98n
if q9_at98 > half
  let errors = errors + 1
end
meas tran q10_at98 find v(q10) at=98n
if q10_at98 < half
  let errors = errors + 1
end
meas tran q11_at98 find v(q11) at=98n
if q11_at98 > half
  let errors = errors + 1
end
meas tran q12_at98 find v(q12) at=98n
if q12_at98 < half
  let errors = errors + 1
end
meas tran q13_at98 find v(q13) at=98n
if q13_at98 > half
  let errors = errors + 1
end
meas tran q14_at98 find v(q14) at=98n
if q14_at98 < half
  let errors = errors + 1
end
meas tran q15_at98 find v(q15) at=98n
if q15_at98 > half
  let errors = errors + 1
end
meas tran q0_at118 find v(q0) at=118n
if q0_at118 > half
  let errors = errors + 1
end
meas tran q1_at118 find v(q1) at=118n
if q1_at118 < half
  let errors = errors + 1
end
meas tran q2_at118 find v(q2) at=118n
if q2_at118 > half
  let errors = errors + 1
end
meas tran q3_at118 find v(q3) at=118n
if q3_at118 < half
  let errors = errors + 1
end
meas tran q4_at118 find v(q4) at=118n
if q4_at118 > half
  let errors = errors + 1
end
meas tran q5_at118 find v(q5) at=118n
if q5_at118 < half
  let errors = errors + 1
end
meas tran q6_at118 find v(q6) at=118n
if q6_at118 > half
  let errors = errors + 1
end
meas tran q7_at118 find v(q7) at=118n
if q7_at118 < half
  let errors = errors + 1
end
meas tran q8_at118 find v(q8) at=118n
if q8_at118 > half
  let errors = errors + 1
end
meas tran q9_at118 find v(q9) at=118n
if q9_at118 < half
  let errors = errors + 1
end
meas tran q10_at118 find v(q10) at=118n
if q10_at118 > half
  let errors = errors + 1
end
meas tran q11_at118 find v(q11) at=118n
if q11_at118 < half
  let errors = errors + 1
end
meas tran q12_at118 find v(q12) at=118n
if q12_at118 > half
  let errors = errors + 1
end
meas tran q13_at118 find v(q13) at=118n
if q13_at118 < half
  let errors = errors + 1
end
meas tran q14_at118 find v(q14) at=118n
if q14_at118 > half
  let errors = errors + 1
end
meas tran q15_at118 find v(q15) at=118n
if q15_at118 < half
  let errors = errors + 1
end
echo "read_errors = $&errors"
.endc
.end

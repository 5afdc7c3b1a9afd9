* read_swing: margins of fresh 0s and 1s at SAE through a refresh and a read of each
* Row 5 gets 0x5555 and row 10 0xaaaa, both are refreshed, then both are read. A fresh
* 1 still carries its write boost, which makes it fastest cold at ss and sf.

Vsup vdd 0 {vdd}

* sense reference 200 mV below VDD through an SoC reference's source resistance
Vreference vref_src 0 {vdd - 0.2}
Rreference vref_src vref 2k

* six edges: write 5, write 10, refresh 5, refresh 10, read 5, read 10
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 6)
Ven en_src 0 {vdd}
Vwe we_src 0 pwl(0 {vdd} 31n {vdd} 31.1n 0)
Vre re_src 0 pwl(0 0 71n 0 71.1n {vdd})
Vrefresh refresh_src 0 pwl(0 0 31n 0 31.1n {vdd} 71n {vdd} 71.1n 0)
Vaddr_a addr_a_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n 0 71n 0 71.1n {vdd} 91n {vdd} 91.1n 0)
Vaddr_b addr_b_src 0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0 51n 0 51.1n {vdd} 71n {vdd} 71.1n 0 91n 0 91.1n {vdd})
Vd_even d_even_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0)
Vd_odd d_odd_src 0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0)

* inputs through kit buffers
Xclk_drive clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xen_drive en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xwe_drive we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Xre_drive re_src 0 0 vdd vdd re sky130_fd_sc_hd__buf_2
Xrefresh_drive refresh_src 0 0 vdd vdd refresh sky130_fd_sc_hd__buf_2
Xaddr0_drive addr_a_src 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
Xaddr1_drive addr_b_src 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
Xaddr2_drive addr_a_src 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
Xaddr3_drive addr_b_src 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
Xd_even_drive d_even_src 0 0 vdd vdd d_even sky130_fd_sc_hd__buf_8
Xd_odd_drive d_odd_src 0 0 vdd vdd d_odd sky130_fd_sc_hd__buf_8

Xmem clk en addr0 addr1 addr2 addr3 we re refresh
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 mem_core

.include ../circuits/mem_core.sp

.option trtol=1
.save v(clk) v(q0) v(q1) v(xmem.sae) v(xmem.swung) v(xmem.rbl_rep) v(vref) v(xmem.xsense0.vref_column)
+ v(xmem.rbl0) v(xmem.rbl1) v(xmem.rbl2) v(xmem.rbl3) v(xmem.rbl4) v(xmem.rbl5) v(xmem.rbl6) v(xmem.rbl7)
+ v(xmem.rbl8) v(xmem.rbl9) v(xmem.rbl10) v(xmem.rbl11) v(xmem.rbl12) v(xmem.rbl13) v(xmem.rbl14) v(xmem.rbl15)
+ v(xmem.go_read)
.control
tran 50p 130n
let supply = 0
meas tran supply find v(clk) at=15n
let half = supply / 2
let missing = 0
let errors = 0
let worst_zero = 10
let worst_one = 10

* margins and timing at the SAE edge of each refresh and read
foreach edge 3 4 5 6
  let t_edge = 0
  let t_go = 0
  let t_cross = 0
  let t_swung = 0
  let t_sae = 0
  meas tran t_edge when v(clk)=half rise=$edge
  meas tran t_go when v(xmem.go_read)=half rise=1 from=t_edge
  meas tran t_cross when v(xmem.rbl_rep)=v(vref) fall=1 from=t_edge
  meas tran t_swung when v(xmem.swung)=half rise=1 from=t_edge
  meas tran t_sae when v(xmem.sae)=half rise=1 from=t_edge
  if t_edge = 0 | t_go = 0 | t_cross = 0 | t_swung = 0 | t_sae = 0
    let missing = missing + 1
  end
  let reference = -1
  meas tran reference find v(xmem.xsense0.vref_column) at=t_sae
  let replica = -1
  meas tran replica find v(xmem.rbl_rep) at=t_sae
  if reference < 0 | replica < 0
    let missing = missing + 1
  end
  let row_five = 1
  if $edge = 4 | $edge = 6
    let row_five = 0
  end
  let read_zero = 10
  let read_one = 10
  let swing_one = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bitline = -1
    meas tran bitline find v(xmem.rbl$bit) at=t_sae
    if bitline < 0
      let missing = missing + 1
    end
    let expect_one = row_five
    if $bit % 2 = 1
      let expect_one = 1 - row_five
    end
    if expect_one = 1
      let margin = reference - bitline
      if margin < read_one
        let read_one = margin
      end
      if supply - bitline > swing_one
        let swing_one = supply - bitline
      end
    else
      let margin = bitline - reference
      if margin < read_zero
        let read_zero = margin
      end
    end
  end
  let q_even = -1
  let q_odd = -1
  meas tran q_even find v(q0) at=t_edge+19n
  meas tran q_odd find v(q1) at=t_edge+19n
  if q_even < 0 | q_odd < 0
    let missing = missing + 1
  end
  if (row_five = 1 & (q_even < half | q_odd > half)) | (row_five = 0 & (q_even > half | q_odd < half))
    let errors = errors + 1
  end
  let go_to_cross = (t_cross - t_go) * 1e9
  let cross_to_swung = (t_swung - t_cross) * 1e9
  let swung_to_sae = (t_sae - t_swung) * 1e9
  let edge_to_sae = (t_sae - t_edge) * 1e9
  let zero_mv = read_zero * 1e3
  let one_mv = read_one * 1e3
  let swing_one_mv = swing_one * 1e3
  let replica_mv = (supply - replica) * 1e3
  echo "edge $edge: GO to VREF crossing $&go_to_cross ns, crossing to SWUNG $&cross_to_swung ns, SWUNG to SAE $&swung_to_sae ns, edge to SAE $&edge_to_sae ns"
  echo "edge $edge: 0 margin $&zero_mv mV, 1 margin $&one_mv mV, 1 swing $&swing_one_mv mV, replica swing $&replica_mv mV"
  if read_zero < worst_zero
    let worst_zero = read_zero
  end
  if read_one < worst_one
    let worst_one = read_one
  end
end
* A wrong read shows as a negative margin, so the figures stand whenever every measure exists.
echo "missing_measures = $&missing"
if missing = 0
  echo "swing_read_errors = $&errors"
  let zero_margin_mv = worst_zero * 1e3
  let one_margin_mv = worst_one * 1e3
  echo "zero_margin_mv = $&zero_margin_mv"
  echo "one_margin_mv = $&one_margin_mv"
end
.endc

.end

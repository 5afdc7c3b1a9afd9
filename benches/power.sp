* power: supply current and refresh sweep energy of the whole macro
* The supply ramps from 0 V, then a detector trial is kicked at code 0 (which holds) and DET_EN
* falls while the loop still holds. Four patterns follow, each written into all sixteen words and
* then refreshed in one sweep: all 0s, the checkerboard (5555 in even words), its inverse, and
* all 1s. The idle current is taken with CLK stopped after the ramp, after the held trial and after
* the last sweep.

.param tr=0.1n
.param p=20n
.param t0=9.5u
* every input changes at the falling edge before its rising edge, tc + k x p for edge k
.param tc={t0 - 10n}

Vsup VDD 0 pwl(0 0 0.1u 0 1.1u {vdd})

* the SoC's own supply, for the pin drivers and the output loads
Vsoc vsoc 0 pwl(0 0 0.1u 0 1.1u {vdd})

* sense reference from the SoC through its source impedance
Vref_src vref_s 0 pwl(0 0 0.1u 0 1.1u {vdd - 0.2})
Rref_src vref_s VREF 2k

* detector trial: enable, kick at code 0, disable while the loop holds
Vdet_en det_en_s 0 pwl(0 0 5u 0 {5u + tr} {vdd} 6u {vdd} {6u + tr} 0)
Vkick kick_s 0 pwl(0 0 5.5u 0 {5.5u + tr} {vdd} 5.54u {vdd} {5.54u + tr} 0)

* memory commands: rising edges at t0 + k x p, k = 0 to 127, in four blocks of 32 cycles, each
* sixteen writes of words 0 to 15 and then sixteen REF commands in the same order
Vclk clk_s 0 pulse(0 {vdd} {t0} {tr} {tr} {p/2 - tr} {p} 128)
Ven en_s 0 pwl(0 0 9u 0 {9u + tr} {vdd})
Vwe we_s 0 pulse(0 {vdd} {tc} {tr} {tr} {16*p - tr} {32*p} 4)
Vref_cmd ref_s 0 pulse(0 {vdd} {tc + 16*p} {tr} {tr} {16*p - tr} {32*p} 4)
Va0 a0_s 0 pulse(0 {vdd} {tc + p} {tr} {tr} {p - tr} {2*p} 64)
Va1 a1_s 0 pulse(0 {vdd} {tc + 2*p} {tr} {tr} {2*p - tr} {4*p} 32)
Va2 a2_s 0 pulse(0 {vdd} {tc + 4*p} {tr} {tr} {4*p - tr} {8*p} 16)
Va3 a3_s 0 pulse(0 {vdd} {tc + 8*p} {tr} {tr} {8*p - tr} {16*p} 8)
Vre re_s 0 0
Vlow low_s 0 0

* D: the even bits and the odd bits each take one wave, which changes only in write cycles
Vd_even d_even_src 0 pwl(0 0
+ {tc + 32*p} 0 {tc + 32*p + tr} {vdd} {tc + 33*p} {vdd} {tc + 33*p + tr} 0 {tc + 34*p} 0 {tc + 34*p + tr} {vdd} {tc + 35*p} {vdd} {tc + 35*p + tr} 0
+ {tc + 36*p} 0 {tc + 36*p + tr} {vdd} {tc + 37*p} {vdd} {tc + 37*p + tr} 0 {tc + 38*p} 0 {tc + 38*p + tr} {vdd} {tc + 39*p} {vdd} {tc + 39*p + tr} 0
+ {tc + 40*p} 0 {tc + 40*p + tr} {vdd} {tc + 41*p} {vdd} {tc + 41*p + tr} 0 {tc + 42*p} 0 {tc + 42*p + tr} {vdd} {tc + 43*p} {vdd} {tc + 43*p + tr} 0
+ {tc + 44*p} 0 {tc + 44*p + tr} {vdd} {tc + 45*p} {vdd} {tc + 45*p + tr} 0 {tc + 46*p} 0 {tc + 46*p + tr} {vdd} {tc + 47*p} {vdd} {tc + 47*p + tr} 0
+ {tc + 65*p} 0 {tc + 65*p + tr} {vdd} {tc + 66*p} {vdd} {tc + 66*p + tr} 0 {tc + 67*p} 0 {tc + 67*p + tr} {vdd} {tc + 68*p} {vdd} {tc + 68*p + tr} 0
+ {tc + 69*p} 0 {tc + 69*p + tr} {vdd} {tc + 70*p} {vdd} {tc + 70*p + tr} 0 {tc + 71*p} 0 {tc + 71*p + tr} {vdd} {tc + 72*p} {vdd} {tc + 72*p + tr} 0
+ {tc + 73*p} 0 {tc + 73*p + tr} {vdd} {tc + 74*p} {vdd} {tc + 74*p + tr} 0 {tc + 75*p} 0 {tc + 75*p + tr} {vdd} {tc + 76*p} {vdd} {tc + 76*p + tr} 0
+ {tc + 77*p} 0 {tc + 77*p + tr} {vdd} {tc + 78*p} {vdd} {tc + 78*p + tr} 0 {tc + 79*p} 0 {tc + 79*p + tr} {vdd})
Vd_odd d_odd_src 0 pwl(0 0
+ {tc + 33*p} 0 {tc + 33*p + tr} {vdd} {tc + 34*p} {vdd} {tc + 34*p + tr} 0 {tc + 35*p} 0 {tc + 35*p + tr} {vdd} {tc + 36*p} {vdd} {tc + 36*p + tr} 0
+ {tc + 37*p} 0 {tc + 37*p + tr} {vdd} {tc + 38*p} {vdd} {tc + 38*p + tr} 0 {tc + 39*p} 0 {tc + 39*p + tr} {vdd} {tc + 40*p} {vdd} {tc + 40*p + tr} 0
+ {tc + 41*p} 0 {tc + 41*p + tr} {vdd} {tc + 42*p} {vdd} {tc + 42*p + tr} 0 {tc + 43*p} 0 {tc + 43*p + tr} {vdd} {tc + 44*p} {vdd} {tc + 44*p + tr} 0
+ {tc + 45*p} 0 {tc + 45*p + tr} {vdd} {tc + 46*p} {vdd} {tc + 46*p + tr} 0 {tc + 47*p} 0 {tc + 47*p + tr} {vdd} {tc + 65*p} {vdd} {tc + 65*p + tr} 0
+ {tc + 66*p} 0 {tc + 66*p + tr} {vdd} {tc + 67*p} {vdd} {tc + 67*p + tr} 0 {tc + 68*p} 0 {tc + 68*p + tr} {vdd} {tc + 69*p} {vdd} {tc + 69*p + tr} 0
+ {tc + 70*p} 0 {tc + 70*p + tr} {vdd} {tc + 71*p} {vdd} {tc + 71*p + tr} 0 {tc + 72*p} 0 {tc + 72*p + tr} {vdd} {tc + 73*p} {vdd} {tc + 73*p + tr} 0
+ {tc + 74*p} 0 {tc + 74*p + tr} {vdd} {tc + 75*p} {vdd} {tc + 75*p + tr} 0 {tc + 76*p} 0 {tc + 76*p + tr} {vdd} {tc + 77*p} {vdd} {tc + 77*p + tr} 0
+ {tc + 78*p} 0 {tc + 78*p + tr} {vdd} {tc + 79*p} {vdd} {tc + 79*p + tr} 0 {tc + 96*p} 0 {tc + 96*p + tr} {vdd})

* every pin driven by a kit buffer on the SoC's supply
Xdrive_clk clk_s 0 0 vsoc vsoc CLK sky130_fd_sc_hd__buf_4
Xdrive_en en_s 0 0 vsoc vsoc EN sky130_fd_sc_hd__buf_1
Xdrive_we we_s 0 0 vsoc vsoc WE sky130_fd_sc_hd__buf_1
Xdrive_re re_s 0 0 vsoc vsoc RE sky130_fd_sc_hd__buf_1
Xdrive_ref ref_s 0 0 vsoc vsoc REF sky130_fd_sc_hd__buf_1
Xdrive_a0 a0_s 0 0 vsoc vsoc ADDR0 sky130_fd_sc_hd__buf_1
Xdrive_a1 a1_s 0 0 vsoc vsoc ADDR1 sky130_fd_sc_hd__buf_1
Xdrive_a2 a2_s 0 0 vsoc vsoc ADDR2 sky130_fd_sc_hd__buf_1
Xdrive_a3 a3_s 0 0 vsoc vsoc ADDR3 sky130_fd_sc_hd__buf_1
Xdrive_d0 d_even_src 0 0 vsoc vsoc D0 sky130_fd_sc_hd__buf_1
Xdrive_d1 d_odd_src 0 0 vsoc vsoc D1 sky130_fd_sc_hd__buf_1
Xdrive_d2 d_even_src 0 0 vsoc vsoc D2 sky130_fd_sc_hd__buf_1
Xdrive_d3 d_odd_src 0 0 vsoc vsoc D3 sky130_fd_sc_hd__buf_1
Xdrive_d4 d_even_src 0 0 vsoc vsoc D4 sky130_fd_sc_hd__buf_1
Xdrive_d5 d_odd_src 0 0 vsoc vsoc D5 sky130_fd_sc_hd__buf_1
Xdrive_d6 d_even_src 0 0 vsoc vsoc D6 sky130_fd_sc_hd__buf_1
Xdrive_d7 d_odd_src 0 0 vsoc vsoc D7 sky130_fd_sc_hd__buf_1
Xdrive_d8 d_even_src 0 0 vsoc vsoc D8 sky130_fd_sc_hd__buf_1
Xdrive_d9 d_odd_src 0 0 vsoc vsoc D9 sky130_fd_sc_hd__buf_1
Xdrive_d10 d_even_src 0 0 vsoc vsoc D10 sky130_fd_sc_hd__buf_1
Xdrive_d11 d_odd_src 0 0 vsoc vsoc D11 sky130_fd_sc_hd__buf_1
Xdrive_d12 d_even_src 0 0 vsoc vsoc D12 sky130_fd_sc_hd__buf_1
Xdrive_d13 d_odd_src 0 0 vsoc vsoc D13 sky130_fd_sc_hd__buf_1
Xdrive_d14 d_even_src 0 0 vsoc vsoc D14 sky130_fd_sc_hd__buf_1
Xdrive_d15 d_odd_src 0 0 vsoc vsoc D15 sky130_fd_sc_hd__buf_1
Xdrive_det_en det_en_s 0 0 vsoc vsoc DET_EN sky130_fd_sc_hd__buf_1
Xdrive_kick kick_s 0 0 vsoc vsoc KICK sky130_fd_sc_hd__buf_1
Xdrive_code low_s 0 0 vsoc vsoc CODE_LOW sky130_fd_sc_hd__buf_1

.include ../circuits/rasp_keeper.sp

xtop CLK EN ADDR0 ADDR1 ADDR2 ADDR3 WE RE REF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DET_EN KICK CODE_LOW CODE_LOW CODE_LOW CODE_LOW CODE_LOW VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ HOLD VDD 0 rasp_keeper

* each output drives one kit gate on the SoC's side and 10 fF of wire
Xload_hold HOLD 0 0 vsoc vsoc hold_out sky130_fd_sc_hd__inv_1
Xload_q0 Q0 0 0 vsoc vsoc q0_out sky130_fd_sc_hd__inv_1
Xload_q1 Q1 0 0 vsoc vsoc q1_out sky130_fd_sc_hd__inv_1
Xload_q2 Q2 0 0 vsoc vsoc q2_out sky130_fd_sc_hd__inv_1
Xload_q3 Q3 0 0 vsoc vsoc q3_out sky130_fd_sc_hd__inv_1
Xload_q4 Q4 0 0 vsoc vsoc q4_out sky130_fd_sc_hd__inv_1
Xload_q5 Q5 0 0 vsoc vsoc q5_out sky130_fd_sc_hd__inv_1
Xload_q6 Q6 0 0 vsoc vsoc q6_out sky130_fd_sc_hd__inv_1
Xload_q7 Q7 0 0 vsoc vsoc q7_out sky130_fd_sc_hd__inv_1
Xload_q8 Q8 0 0 vsoc vsoc q8_out sky130_fd_sc_hd__inv_1
Xload_q9 Q9 0 0 vsoc vsoc q9_out sky130_fd_sc_hd__inv_1
Xload_q10 Q10 0 0 vsoc vsoc q10_out sky130_fd_sc_hd__inv_1
Xload_q11 Q11 0 0 vsoc vsoc q11_out sky130_fd_sc_hd__inv_1
Xload_q12 Q12 0 0 vsoc vsoc q12_out sky130_fd_sc_hd__inv_1
Xload_q13 Q13 0 0 vsoc vsoc q13_out sky130_fd_sc_hd__inv_1
Xload_q14 Q14 0 0 vsoc vsoc q14_out sky130_fd_sc_hd__inv_1
Xload_q15 Q15 0 0 vsoc vsoc q15_out sky130_fd_sc_hd__inv_1
Cwire_hold HOLD 0 10f
Cwire_q0 Q0 0 10f
Cwire_q1 Q1 0 10f
Cwire_q2 Q2 0 10f
Cwire_q3 Q3 0 10f
Cwire_q4 Q4 0 10f
Cwire_q5 Q5 0 10f
Cwire_q6 Q6 0 10f
Cwire_q7 Q7 0 10f
Cwire_q8 Q8 0 10f
Cwire_q9 Q9 0 10f
Cwire_q10 Q10 0 10f
Cwire_q11 Q11 0 10f
Cwire_q12 Q12 0 10f
Cwire_q13 Q13 0 10f
Cwire_q14 Q14 0 10f
Cwire_q15 Q15 0 10f

.save v(VDD) i(Vsup) i(Vref_src) v(HOLD)
.save v(xtop.q0_i) v(xtop.q1_i) v(xtop.q2_i) v(xtop.q3_i) v(xtop.q4_i) v(xtop.q5_i) v(xtop.q6_i) v(xtop.q7_i)
.save v(xtop.q8_i) v(xtop.q9_i) v(xtop.q10_i) v(xtop.q11_i) v(xtop.q12_i) v(xtop.q13_i) v(xtop.q14_i) v(xtop.q15_i)
.control
tran 0.1n 14u 0 20n

* idle windows, CLK stopped and DET_EN low
let missing = 0
let idle_ramp = 1
let idle_held = 1
let idle_sweep = 1
meas tran idle_ramp avg i(Vsup) from=3.5u to=4.5u
meas tran idle_held avg i(Vsup) from=7.5u to=8.5u
meas tran idle_sweep avg i(Vsup) from=13u to=14u
let hold_at_disable = -1
meas tran hold_at_disable find v(HOLD) at=5.99u
let supply = 0
meas tran supply find v(VDD) at=13.5u
if idle_ramp = 1 | idle_held = 1 | idle_sweep = 1 | hold_at_disable < 0 | supply = 0
  let missing = missing + 1
end

* One sweep is sixteen clock periods, from 1 ns before the falling edge ahead of the first REF
* edge, so it holds sixteen falling edges with their input changes and sixteen REF accesses. The
* energy is taken from VDD and from the VREF source.
let t0 = 9.5e-6
let period = 20e-9
let reference = supply - 0.2
let sweep = vector(4)
let errors = 0
foreach pattern 0 1 2 3
  let first = 32 * $pattern + 16
  let t_from = t0 - 10e-9 + first * period - 1e-9
  let t_to = t_from + 16 * period
  let charge = 1
  let reference_charge = 1
  meas tran charge integ i(Vsup) from=t_from to=t_to
  meas tran reference_charge integ i(Vref_src) from=t_from to=t_to
  if charge = 1 | reference_charge = 1
    let missing = missing + 1
  end
  let sweep[$pattern] = (-charge * supply - reference_charge * reference) * 1e12

* each refresh updates the sense columns' data latches, which must hold the word just refreshed
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t_strobe = t0 + (first + $row) * period + 19e-9
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q_now = -1
      meas tran q_now find v(xtop.q{$bit}_i) at=t_strobe
      if q_now < 0
        let missing = missing + 1
      end
      let expect_one = 0
      if $pattern = 1 & ($row + $bit) % 2 = 0
        let expect_one = 1
      end
      if $pattern = 2 & ($row + $bit) % 2 = 1
        let expect_one = 1
      end
      if $pattern = 3
        let expect_one = 1
      end
      if expect_one = 1 & q_now < supply / 2
        let errors = errors + 1
      end
      if expect_one = 0 & q_now > supply / 2
        let errors = errors + 1
      end
    end
  end
end

let idle_worst = -idle_ramp
if -idle_held > idle_worst
  let idle_worst = -idle_held
end
if -idle_sweep > idle_worst
  let idle_worst = -idle_sweep
end
let idle_current_ua = idle_worst * 1e6
let idle_ramp_ua = -idle_ramp * 1e6
let idle_held_ua = -idle_held * 1e6
let idle_sweep_ua = -idle_sweep * 1e6
let held_trial = hold_at_disable / supply
let sweep_zeros_pj = sweep[0]
let sweep_checkerboard_pj = sweep[1]
let sweep_inverse_pj = sweep[2]
let sweep_ones_pj = sweep[3]
echo "missing_measures = $&missing"
echo "refresh_errors = $&errors"
print idle_ramp_ua idle_held_ua idle_sweep_ua held_trial
print sweep_zeros_pj sweep_checkerboard_pj sweep_inverse_pj sweep_ones_pj

* The figures stand only when every measure behind them exists, and the sweep's only when every
* refresh kept its word.
if missing = 0
  echo "idle_current_ua = $&idle_current_ua"
  if errors = 0
    let sweep_energy_pj = vecmax(sweep)
    echo "sweep_energy_pj = $&sweep_energy_pj"
  end
end
.endc

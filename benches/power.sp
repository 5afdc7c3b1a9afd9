* power: supply current and refresh energy of the whole macro
* The supply ramps from 0 V, then a detector trial is kicked at code 0 (which holds) and DET_EN
* falls while the loop still holds. Sixteen writes of all 1s follow, then one refresh sweep. The
* idle current is taken with CLK stopped after the ramp, after the held trial and after the sweep.

.param tr=0.1n
.param t0=9.5u

Vsup VDD 0 pwl(0 0 0.1u 0 1.1u {vdd})

* sense reference from the SoC through its source impedance
Vref_src vref_s 0 pwl(0 0 0.1u 0 1.1u {vdd - 0.2})
Rref_src vref_s VREF 2k

* detector trial: enable, kick at code 0, disable while the loop holds
Vdet_en det_en_s 0 pwl(0 0 5u 0 {5u + tr} {vdd} 6u {vdd} {6u + tr} 0)
Vkick kick_s 0 pwl(0 0 5.5u 0 {5.5u + tr} {vdd} 5.54u {vdd} {5.54u + tr} 0)
Rdet_en det_en_s DET_EN 1k
Rkick kick_s KICK 1k
Rcode0 VSS_CODE CODE0 1k
Rcode1 VSS_CODE CODE1 1k
Rcode2 VSS_CODE CODE2 1k
Rcode3 VSS_CODE CODE3 1k
Rcode4 VSS_CODE CODE4 1k
Vcode VSS_CODE 0 0

* memory commands: rising edges at t0 + k x 20 ns, k = 0 to 31, inputs change on falling edges;
* words 0 to 15 are written with all 1s, then refreshed in order
Vclk clk_s 0 pulse(0 {vdd} {t0} {tr} {tr} {10n - tr} 20n 32)
Ven en_s 0 pwl(0 0 9u 0 {9u + tr} {vdd})
Vwe we_s 0 pwl(0 0 {t0 - 10n} 0 {t0 - 10n + tr} {vdd} {t0 + 310n} {vdd} {t0 + 310n + tr} 0)
Vref_cmd ref_s 0 pwl(0 0 {t0 + 310n} 0 {t0 + 310n + tr} {vdd} {t0 + 630n} {vdd} {t0 + 630n + tr} 0)
Va0 a0_s 0 pulse(0 {vdd} {t0 + 10n} {tr} {tr} {20n - tr} 40n 16)
Va1 a1_s 0 pulse(0 {vdd} {t0 + 30n} {tr} {tr} {40n - tr} 80n 8)
Va2 a2_s 0 pulse(0 {vdd} {t0 + 70n} {tr} {tr} {80n - tr} 160n 4)
Va3 a3_s 0 pulse(0 {vdd} {t0 + 150n} {tr} {tr} {160n - tr} 320n 2)
Vdata data_s 0 pwl(0 0 0.1u 0 1.1u {vdd})
Vre re_s 0 0
Rclk clk_s CLK 1k
Ren en_s EN 1k
Rwe we_s WE 1k
Rre re_s RE 1k
Rref_cmd ref_s REF 1k
Ra0 a0_s ADDR0 1k
Ra1 a1_s ADDR1 1k
Ra2 a2_s ADDR2 1k
Ra3 a3_s ADDR3 1k
Rd0 data_s D0 1k
Rd1 data_s D1 1k
Rd2 data_s D2 1k
Rd3 data_s D3 1k
Rd4 data_s D4 1k
Rd5 data_s D5 1k
Rd6 data_s D6 1k
Rd7 data_s D7 1k
Rd8 data_s D8 1k
Rd9 data_s D9 1k
Rd10 data_s D10 1k
Rd11 data_s D11 1k
Rd12 data_s D12 1k
Rd13 data_s D13 1k
Rd14 data_s D14 1k
Rd15 data_s D15 1k

.include ../circuits/rasp_keeper.sp

xtop CLK EN ADDR0 ADDR1 ADDR2 ADDR3 WE RE REF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DET_EN KICK CODE0 CODE1 CODE2 CODE3 CODE4 VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ HOLD VDD 0 rasp_keeper

* each output drives one kit buffer, as on the SoC side
xload_hold HOLD 0 0 VDD VDD hold_load sky130_fd_sc_hd__buf_2
xload_q0 Q0 0 0 VDD VDD q0_load sky130_fd_sc_hd__buf_2
xload_q15 Q15 0 0 VDD VDD q15_load sky130_fd_sc_hd__buf_2

.save v(VDD) i(Vsup) v(HOLD)
.control
tran 0.1n 12.5u 0 20n

* idle windows, CLK stopped and DET_EN low
meas tran idle_ramp avg i(Vsup) from=3.5u to=4.5u
meas tran idle_held avg i(Vsup) from=7.5u to=8.5u
meas tran idle_sweep avg i(Vsup) from=11.5u to=12.5u
meas tran hold_at_disable find v(HOLD) at=5.99u
meas tran supply find v(VDD) at=12u

* one refresh sweep: the 16 REF cycles, each with its self-timed tail
meas tran sweep_charge integ i(Vsup) from=9.82u to=10.145u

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
let sweep_energy_pj = -sweep_charge * supply * 1e12
let held_trial = hold_at_disable / supply
print idle_current_ua idle_ramp_ua idle_held_ua idle_sweep_ua sweep_energy_pj held_trial
.endc

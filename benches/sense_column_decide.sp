* sense_column decision: 50 mV and 20 mV either side of the sampled reference, five reads in turn
* Each 40 ns read precharges, samples VREF, sets RBL above or below the sampled
* reference and fires SAE. The first read (RBL above, a 0) sets Q low, and each
* later read flips it, so every decision after the first is a real transition
* of Q. PRE_N rising kicks the sampled reference up and the bitline source's
* gate kicks RBL, so a short run measures the difference that they leave in a
* read of each kind and the bitline source is moved by it.

Vsup vdd 0 {vdd}

* reference and bitline sources through their own source resistance
Vreference vref_src 0 {vdd - 0.2}
Rreference vref_src vref 2k
Cvref_decap vref 0 1p
.param swing = 0.05
.param offset_high = 0
.param offset_low = 0
.param rbl_high = {vdd - 0.2 + swing + offset_high}
.param rbl_low = {vdd - 0.2 - swing + offset_low}
Vbitline rbl_src 0 pwl(0 {rbl_high} 40n {rbl_high} 40.1n {rbl_low} 80n {rbl_low} 80.1n {rbl_high}
+ 120n {rbl_high} 120.1n {rbl_low} 160n {rbl_low} 160.1n {rbl_high})
* The bitline source reaches RBL only after the precharge, through a kit
* transmission gate, so the precharge and the source never fight.
Rbitline rbl_src rbl_drive 200
Xconnect rbl_drive rbl connect connect_n vdd 0 pass_gate

* PRE_N high from 10 ns into each read, the source connected from 12 to 22 ns,
* SAE from 25 to 35 ns, so both latch inputs float when it fires
Vprecharge pre_src 0 pulse(0 {vdd} 10n 100p 100p 29.8n 40n)
Vconnect connect_src 0 pulse(0 {vdd} 12n 100p 100p 9.8n 40n)
Vsae sae_src 0 pulse(0 {vdd} 25n 100p 100p 10n 40n)
Xpre_drive pre_src 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
Xconnect_drive connect_src 0 0 vdd vdd connect sky130_fd_sc_hd__buf_2
Xconnect_inv connect 0 0 vdd vdd connect_n sky130_fd_sc_hd__inv_1
Xsae_drive sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4

* bitline load: sixteen cell drains and the wire of the array
Crbl_wire rbl 0 16f

Xcolumn rbl vref pre_n sae q qb vdd 0 sense_column
Xq_load q 0 0 vdd vdd q_out sky130_fd_sc_hd__buf_2

.subckt pass_gate A B ON ON_N VDD VSS
Xn A ON B VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp A ON_N B VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pass_gate

.option trtol=1
.save v(q) v(vdd) v(rbl) v(xcolumn.vref_column) v(sae)
.control
* Two passes: 50 mV, the specification's sense margin, and 20 mV. In each, a
* short first run finds the difference that the kicks leave in reads 0 and 1,
* and the bitline source is moved by it before the five reads.
let supply = 0
let half = 0
let decision_50 = 0
let decision_20 = 0
let errors_50 = 0
let errors_20 = 0
let missing_50 = 0
let missing_20 = 0
let input_50 = 0
let input_20 = 0
foreach swing_mv 50 20
  let swing_v = $swing_mv * 0.001
  alterparam swing = $&swing_v
  alterparam offset_high = 0
  alterparam offset_low = 0
  reset
  tran 20p 70n
  let bitline_high = -1
  let reference_high = -1
  let bitline_low = -1
  let reference_low = -1
  meas tran bitline_high find v(rbl) at=24.9n
  meas tran reference_high find v(xcolumn.vref_column) at=24.9n
  meas tran bitline_low find v(rbl) at=64.9n
  meas tran reference_low find v(xcolumn.vref_column) at=64.9n
  if bitline_high < 0 | reference_high < 0 | bitline_low < 0 | reference_low < 0
    echo "sense_column_decide: the first run found no levels"
    quit 1
  end
  let correction_high = swing_v - (bitline_high - reference_high)
  let correction_low = -swing_v - (bitline_low - reference_low)
  alterparam offset_high = $&correction_high
  alterparam offset_low = $&correction_low
  reset

  tran 20p 200n
  meas tran supply find v(vdd) at=5n
  let half = supply / 2
  let errors = 0
  let missing = 0
  let decision_ns = 0
  let input_mv = 0
  let previous_wrong = 0
  foreach read 0 1 2 3 4
    let t_sae = $read * 40e-9 + 24e-9
    let t_end = $read * 40e-9 + 34e-9
    let t_before = $read * 40e-9 + 24.9e-9
    let q_end = -1
    let bitline = -1
    let reference = -1
    let sae_edge = -1
    meas tran q_end find v(q) at=$&t_end
    meas tran bitline find v(rbl) at=$&t_before
    meas tran reference find v(xcolumn.vref_column) at=$&t_before
    meas tran sae_edge when v(sae)=half rise=1 td=$&t_sae
    if q_end < 0 | bitline < 0 | reference < 0 | sae_edge < t_sae
      let missing = missing + 1
    end
    let difference = abs(bitline - reference) * 1e3
    if $read = 0 | difference < input_mv
      let input_mv = difference
    end
    * reads 0, 2 and 4 hold RBL above the reference (a 0), reads 1 and 3 below (a 1)
    let want_one = 0
    if $read = 1 | $read = 3
      let want_one = 1
    end
    let wrong = 0
    if want_one = 1 & q_end < half
      let wrong = 1
    end
    if want_one = 0 & q_end > half
      let wrong = 1
    end
    let errors = errors + wrong
    * Q moves only when this read and the one before it are both right
    if $read > 0 & wrong = 0 & previous_wrong = 0
      let q_edge = -1
      if want_one = 1
        meas tran q_edge when v(q)=half rise=1 td=$&t_sae
      else
        meas tran q_edge when v(q)=half fall=1 td=$&t_sae
      end
      if q_edge < sae_edge
        let missing = missing + 1
      end
      let this_ns = (q_edge - sae_edge) * 1e9
      if this_ns > decision_ns
        let decision_ns = this_ns
      end
    end
    let previous_wrong = wrong
  end
  if $swing_mv = 50
    let decision_50 = decision_ns
    let errors_50 = errors
    let missing_50 = missing
    let input_50 = input_mv
  else
    let decision_20 = decision_ns
    let errors_20 = errors
    let missing_20 = missing
    let input_20 = input_mv
  end
end

echo "read_errors_50mv = $&errors_50"
echo "input_difference_50mv = $&input_50"
if missing_50 = 0 & errors_50 = 0
  echo "decision_ns = $&decision_50"
else
  echo "sense_column_decide: $&errors_50 wrong and $&missing_50 unmeasured reads at 50 mV, so no decision time is printed"
end
echo "read_errors_20mv = $&errors_20"
echo "input_difference_20mv = $&input_20"
if missing_20 = 0 & errors_20 = 0
  echo "decision_20mv_ns = $&decision_20"
end
.endc

.end

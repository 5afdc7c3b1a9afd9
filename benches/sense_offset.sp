* sense_offset: input offset of one sense column, from sixty decisions at 5 mV steps
* Each of sixty 40 ns steps precharges, samples VREF, sets RBL near VREF + d and fires SAE, with d from
* -147.5 mV to +147.5 mV in 5 mV steps. The offset is the difference between RBL and the sampled
* reference, both read just before SAE, at which Q (a stored 1, RBL below the reference) turns off.

Vsup vdd 0 {vdd}

* reference and bitline sources through their own source resistance
Vreference vref_src 0 {vdd - 0.2}
Rreference vref_src vref 2k
Cvref_decap vref 0 1p
Vbitline rbl_src 0 pwl(0 {vdd-0.2-0.1475}
+ 40n {vdd-0.2-0.1475} 40.1n {vdd-0.2-0.1425} 80n {vdd-0.2-0.1425} 80.1n {vdd-0.2-0.1375} 120n {vdd-0.2-0.1375} 120.1n {vdd-0.2-0.1325}
+ 160n {vdd-0.2-0.1325} 160.1n {vdd-0.2-0.1275} 200n {vdd-0.2-0.1275} 200.1n {vdd-0.2-0.1225} 240n {vdd-0.2-0.1225} 240.1n {vdd-0.2-0.1175}
+ 280n {vdd-0.2-0.1175} 280.1n {vdd-0.2-0.1125} 320n {vdd-0.2-0.1125} 320.1n {vdd-0.2-0.1075} 360n {vdd-0.2-0.1075} 360.1n {vdd-0.2-0.1025}
+ 400n {vdd-0.2-0.1025} 400.1n {vdd-0.2-0.0975} 440n {vdd-0.2-0.0975} 440.1n {vdd-0.2-0.0925} 480n {vdd-0.2-0.0925} 480.1n {vdd-0.2-0.0875}
+ 520n {vdd-0.2-0.0875} 520.1n {vdd-0.2-0.0825} 560n {vdd-0.2-0.0825} 560.1n {vdd-0.2-0.0775} 600n {vdd-0.2-0.0775} 600.1n {vdd-0.2-0.0725}
+ 640n {vdd-0.2-0.0725} 640.1n {vdd-0.2-0.0675} 680n {vdd-0.2-0.0675} 680.1n {vdd-0.2-0.0625} 720n {vdd-0.2-0.0625} 720.1n {vdd-0.2-0.0575}
+ 760n {vdd-0.2-0.0575} 760.1n {vdd-0.2-0.0525} 800n {vdd-0.2-0.0525} 800.1n {vdd-0.2-0.0475} 840n {vdd-0.2-0.0475} 840.1n {vdd-0.2-0.0425}
+ 880n {vdd-0.2-0.0425} 880.1n {vdd-0.2-0.0375} 920n {vdd-0.2-0.0375} 920.1n {vdd-0.2-0.0325} 960n {vdd-0.2-0.0325} 960.1n {vdd-0.2-0.0275}
+ 1000n {vdd-0.2-0.0275} 1000.1n {vdd-0.2-0.0225} 1040n {vdd-0.2-0.0225} 1040.1n {vdd-0.2-0.0175} 1080n {vdd-0.2-0.0175} 1080.1n {vdd-0.2-0.0125}
+ 1120n {vdd-0.2-0.0125} 1120.1n {vdd-0.2-0.0075} 1160n {vdd-0.2-0.0075} 1160.1n {vdd-0.2-0.0025} 1200n {vdd-0.2-0.0025} 1200.1n {vdd-0.2+0.0025}
+ 1240n {vdd-0.2+0.0025} 1240.1n {vdd-0.2+0.0075} 1280n {vdd-0.2+0.0075} 1280.1n {vdd-0.2+0.0125} 1320n {vdd-0.2+0.0125} 1320.1n {vdd-0.2+0.0175}
+ 1360n {vdd-0.2+0.0175} 1360.1n {vdd-0.2+0.0225} 1400n {vdd-0.2+0.0225} 1400.1n {vdd-0.2+0.0275} 1440n {vdd-0.2+0.0275} 1440.1n {vdd-0.2+0.0325}
+ 1480n {vdd-0.2+0.0325} 1480.1n {vdd-0.2+0.0375} 1520n {vdd-0.2+0.0375} 1520.1n {vdd-0.2+0.0425} 1560n {vdd-0.2+0.0425} 1560.1n {vdd-0.2+0.0475}
+ 1600n {vdd-0.2+0.0475} 1600.1n {vdd-0.2+0.0525} 1640n {vdd-0.2+0.0525} 1640.1n {vdd-0.2+0.0575} 1680n {vdd-0.2+0.0575} 1680.1n {vdd-0.2+0.0625}
+ 1720n {vdd-0.2+0.0625} 1720.1n {vdd-0.2+0.0675} 1760n {vdd-0.2+0.0675} 1760.1n {vdd-0.2+0.0725} 1800n {vdd-0.2+0.0725} 1800.1n {vdd-0.2+0.0775}
+ 1840n {vdd-0.2+0.0775} 1840.1n {vdd-0.2+0.0825} 1880n {vdd-0.2+0.0825} 1880.1n {vdd-0.2+0.0875} 1920n {vdd-0.2+0.0875} 1920.1n {vdd-0.2+0.0925}
+ 1960n {vdd-0.2+0.0925} 1960.1n {vdd-0.2+0.0975} 2000n {vdd-0.2+0.0975} 2000.1n {vdd-0.2+0.1025} 2040n {vdd-0.2+0.1025} 2040.1n {vdd-0.2+0.1075}
+ 2080n {vdd-0.2+0.1075} 2080.1n {vdd-0.2+0.1125} 2120n {vdd-0.2+0.1125} 2120.1n {vdd-0.2+0.1175} 2160n {vdd-0.2+0.1175} 2160.1n {vdd-0.2+0.1225}
+ 2200n {vdd-0.2+0.1225} 2200.1n {vdd-0.2+0.1275} 2240n {vdd-0.2+0.1275} 2240.1n {vdd-0.2+0.1325} 2280n {vdd-0.2+0.1325} 2280.1n {vdd-0.2+0.1375}
+ 2320n {vdd-0.2+0.1375} 2320.1n {vdd-0.2+0.1425} 2360n {vdd-0.2+0.1425} 2360.1n {vdd-0.2+0.1475})
* The bitline source is switched onto RBL only after the precharge, through a kit
* transmission gate, so the precharge and the source never fight.
Rbitline rbl_src rbl_drive 200
Xconnect rbl_drive rbl connect connect_n vdd 0 pass_gate

* PRE_N high from 10 ns into each step, the bitline source connected from 12 to 22 ns, and
* SAE from 25 to 35 ns, so both latch inputs float when it fires, as in a read
Vprecharge pre_src 0 pulse(0 {vdd} 10n 100p 100p 29.8n 40n)
Vconnect connect_src 0 pulse(0 {vdd} 12n 100p 100p 9.8n 40n)
Vsae sae_src 0 pulse(0 {vdd} 25n 100p 100p 10n 40n)
Xpre_drive pre_src 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
Xconnect_drive connect_src 0 0 vdd vdd connect sky130_fd_sc_hd__buf_2
Xconnect_inv connect 0 0 vdd vdd connect_n sky130_fd_sc_hd__inv_1
Xsae_drive sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4

* bitline load: sixteen cell drains and the estimated wire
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
tran 100p 2400n
let supply = 0
meas tran supply find v(vdd) at=5n
* Q at the end of each SAE pulse: high while RBL is below the reference
let flips = 0
let offset = 0
let last = -1
let last_difference = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59
  let t_before = $step * 40e-9 + 24.9e-9
  let t_after = $step * 40e-9 + 34e-9
  let bitline = -1
  let reference = -1
  let q_now = -1
  meas tran bitline find v(rbl) at=$&t_before
  meas tran reference find v(xcolumn.vref_column) at=$&t_before
  meas tran q_now find v(q) at=$&t_after
  if bitline < 0 | reference < 0 | q_now < 0
    let flips = flips + 100
  end
  let difference = bitline - reference
  let state = 0
  if q_now > supply / 2
    let state = 1
  end
  if last = 1 & state = 0
    let flips = flips + 1
    let offset = (difference + last_difference) / 2 * 1e3
  end
  let last = state
  let last_difference = difference
end
echo "flips = $&flips"
if flips = 1
  echo "offset_mv = $&offset"
end
.endc

.end

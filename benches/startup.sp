* startup: I0 at code 16 into 1% of its settled value, from DET_EN and from a supply ramp

.include ../circuits/detector.sp

* ramp=0: supply up, DET_EN rises at ten; ramp=1: the supply ramps from 0 V over
* tramp from t0 with DET_EN tied high, so EN follows the supply
.param ramp=0
.param ten=20n
.param t0=20n
.param tramp=1u
.param tena={ten*(1-ramp) + t0*ramp}
.param tenr={0.2n*(1-ramp) + tramp*ramp}

Vsup vdd 0 pwl(0 {vdd*(1-ramp)} {t0} {vdd*(1-ramp)} {t0+tramp} {vdd})

* inputs through kit buffers; code 16 and no kick
Ven en_src 0 pwl(0 0 {tena} 0 {tena+tenr} {vdd})
Xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xblow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xbhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

Xdut en low low low low high low hold vdd 0 detector
Xbhold hold 0 0 vdd vdd hold_q sky130_fd_sc_hd__buf_2

* I0 fixture: a second idac5 at code 16 on the same gate line into a held
* node near the loop's own level; its gates make VG slower than in use
Xfix low low low low high xdut.vg fixout vdd 0 idac5
Vfix fixout 0 pwl(0 {(vdd-0.9)*(1-ramp)} {t0} {(vdd-0.9)*(1-ramp)} {t0+tramp} {vdd-0.9})

* estimated wire load
Cwen en 0 20f

.control
save vfix#branch v(en) v(vdd)
set failed = 0

* DET_EN rising with the supply up; the unset marks are values a run never gives
tran 0.5n 2u
let tend = time[length(time) - 1]
let ifinal = 1
let tenable = -1
let tleave = -1
meas tran ifinal avg vfix#branch from=1.9u to=2u
meas tran tenable when v(en)=0.9 rise=1
let band = abs(vfix#branch - ifinal) - 0.01 * abs(ifinal)
meas tran tleave when band=0 fall=last
if tend < 1.999u | ifinal > 0.5 | ifinal <= 0 | tenable < 0 | tleave < tenable
  echo startup: the enable run ended early, lost a measure or never settled
  set failed = 1
end
let settle = (tleave - tenable) * 1e9
let i0 = ifinal * 1e6
set settle = "$&settle"
set i0 = "$&i0"

* supply ramp from 0 V with DET_EN high, timed from the end of the ramp; a
* bias that is already in its band there reads 0
alterparam ramp = 1
reset
tran 0.5n 3u
let tend = time[length(time) - 1]
let rfinal = 1
let tleave = -1
meas tran rfinal avg vfix#branch from=2.9u to=3u
let band = abs(vfix#branch - rfinal) - 0.01 * abs(rfinal)
meas tran tleave when band=0 fall=last
if tend < 2.999u | rfinal > 0.5 | rfinal <= 0 | tleave < 0
  echo startup: the ramp run ended early, lost a measure or never settled
  set failed = 1
end
let ramp_settle = (tleave - 1.02u) * 1e9
if ramp_settle < 0
  let ramp_settle = 0
end
let ramp_i0 = rfinal * 1e6
set ramp_settle = "$&ramp_settle"
set ramp_i0 = "$&ramp_i0"

if $failed = 0
  echo bias_settle_ns = $settle
  echo i0_code16_ua = $i0
  echo bias_settle_ramp_ns = $ramp_settle
  echo i0_code16_ramp_ua = $ramp_i0
else
  echo startup: no figures, because a run or a measure above failed
end
.endc

.end

* startup: detector enable to I0 at code 16 within 1% of its settled value

.include ../circuits/detector.sp

.param ten=20n

Vsup vdd 0 {vdd}

* inputs through kit buffers; code 16 and no kick
Ven en_src 0 pwl(0 0 {ten} 0 {ten+0.2n} {vdd})
Xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xblow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xbhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

Xdut en low low low low high low hold vdd 0 detector
Xbhold hold 0 0 vdd vdd hold_q sky130_fd_sc_hd__buf_2

* I0 fixture: a second idac5 at code 16 on the same gate line into a held
* node near the loop's own level; its gates make VG slower than in use
Xfix low low low low high xdut.vg fixout vdd 0 idac5
Vfix fixout 0 {vdd-0.9}

* estimated wire load
Cwen en 0 20f

.control
save vfix#branch v(en)
tran 0.5n 2u

meas tran ifinal avg vfix#branch from=1.9u to=2u
meas tran tenable when v(en)=0.9 rise=1
let band = abs(vfix#branch - ifinal) - 0.01 * abs(ifinal)
let tleave = -1
meas tran tleave when band=0 fall=last
if tleave > 0 & ifinal > 0
  let settle = (tleave - tenable) * 1e9
  let i0 = ifinal * 1e6
  echo bias_settle_ns = $&settle
  echo i0_code16_ua = $&i0
end
.endc

.end

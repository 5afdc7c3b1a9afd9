* loop: highest holding code, hold one code below it, decay two codes above it

.include ../circuits/detector.sp

.param code=16
.param fixcode=16
.param tkick=500n
.param trelease=540n

Vsup vdd 0 {vdd}

* inputs through kit buffers, as from the calibration logic
Ven en_src 0 pwl(0 0 20n 0 20.2n {vdd})
Vkick kick_src 0 pwl(0 0 {tkick} 0 {tkick+0.2n} {vdd} {trelease} {vdd} {trelease+0.2n} 0)
Vc0 c0_src 0 {vdd*(code-2*floor(code/2))}
Vc1 c1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4_src 0 {vdd*floor(code/16)}
Xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbkick kick_src 0 0 vdd vdd kick sky130_fd_sc_hd__buf_2
Xbc0 c0_src 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
Xbc1 c1_src 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
Xbc2 c2_src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
Xbc3 c3_src 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
Xbc4 c4_src 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2

Xdut en kick c0 c1 c2 c3 c4 hold vdd 0 detector
Xbhold hold 0 0 vdd vdd hold_q sky130_fd_sc_hd__buf_2

* I0 fixture: a second idac5 on the same gate line into a held node near the
* loop's own level, read by three short runs at the end
Vf0 f0 0 {vdd*(fixcode-2*floor(fixcode/2))}
Vf1 f1 0 {vdd*(floor(fixcode/2)-2*floor(fixcode/4))}
Vf2 f2 0 {vdd*(floor(fixcode/4)-2*floor(fixcode/8))}
Vf3 f3 0 {vdd*(floor(fixcode/8)-2*floor(fixcode/16))}
Vf4 f4 0 {vdd*floor(fixcode/16)}
Xfix f0 f1 f2 f3 f4 xdut.vg fixout vdd 0 idac5
Vfix fixout 0 {vdd-0.9}

* estimated wire loads
Cwen en 0 20f
Cwkick kick 0 10f
Cwhold hold 0 5f

.control
save v(xdut.xloop.rd) v(hold_q) v(vdd) vfix#branch
set tdecide = 780n
set tlong = 1500n

* A failed measure keeps its old value and a short run leaves the last plot's
* vectors in reach, so every measure starts from a value it can never take and
* any run that stops early or leaves one unset fails the whole bench.
set failed = 0

* search the highest code that still holds after the long window
* The loop current is read across the mirror's source resistor, so the ratios
* need no resistor value.
set found = 0
foreach bit 16 8 4 2 1
  let trial = $found + $bit
  set trial = "$&trial"
  alterparam code = $trial
  reset
  tran 1n 1500n
  let tend = time[length(time) - 1]
  let qlong = -1
  let supply = -1
  meas tran qlong find v(hold_q) at=$tlong
  meas tran supply find v(vdd) at=$tlong
  if tend < 1499n | qlong < 0 | supply < 1
    echo loop: run at code $trial ended early or lost a measure
    set failed = 1
  end
  if qlong > supply / 2
    set found = $trial
  end
end
echo search ended at code $found

let below = $found - 1
let above = $found + 2
set below = "$&below"
set above = "$&above"
if $found < 1 | $found > 29
  echo loop: highest holding code $found leaves no code below it or two above it
  set failed = 1
end

if $failed = 0
  alterparam code = $below
  reset
  tran 1n 1500n
  let tend = time[length(time) - 1]
  let vdecide = -1
  let vlong = -1
  meas tran vdecide find v(xdut.xloop.rd) at=$tdecide
  meas tran vlong find v(xdut.xloop.rd) at=$tlong
  if tend < 1499n | vdecide <= 0 | vlong <= 0
    echo loop: run at code $below ended early, lost a measure or did not hold
    set failed = 1
  end
  set vdecide = "$&vdecide"
  set vlong = "$&vlong"

  alterparam code = $above
  reset
  tran 1n 1500n
  let tend = time[length(time) - 1]
  let voff = -1
  meas tran voff find v(xdut.xloop.rd) at=$tdecide
  if tend < 1499n | voff < -0.5
    echo loop: run at code $above ended early or lost a measure
    set failed = 1
  end
  set voff = "$&voff"

  * I0 at codes 1, 16 and 31; a current above 1 A is the unset mark
  foreach fixed 1 16 31
    alterparam fixcode = $fixed
    reset
    tran 1n 500n
    let tend = time[length(time) - 1]
    let ifix = 2
    meas tran ifix find vfix#branch at=480n
    if tend < 499n | ifix > 1
      echo loop: fixture run at code $fixed ended early or lost a measure
      set failed = 1
    end
    let i0 = ifix * 1e6
    set i0_$fixed = "$&i0"
  end
end

if $failed = 0
  let hold_ratio = $vlong / $vdecide
  let off_ratio = $voff / $vlong
  let i_lsb = ($i0_31 - $i0_1) / 30
  let i_flip = $i0_1 + ($found - 0.5) * i_lsb
  echo code_hold = $found
  echo hold_ratio = $&hold_ratio
  echo off_ratio = $&off_ratio
  echo i0_code1_ua = $i0_1
  echo i0_code16_ua = $i0_16
  echo i0_code31_ua = $i0_31
  echo i_lsb_ua = $&i_lsb
  echo i_flip_ua = $&i_flip
  let held_rd_mv = $vlong * 1000
  echo held_rd_mv = $&held_rd_mv
else
  echo loop: no figures, because a run or a measure above failed
end
.endc

.end

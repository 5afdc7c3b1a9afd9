# Process detector

The detector measures how fast the write device is on this die and returns it as a 5-bit
code. It is a self-biased loop in the manner of "A Process Variation Detection Method"
(section 3): a linear mirror and a nonlinear mirror feed each other, and a current I0 shifts the
nonlinear mirror's transfer curve to the right. The loop keeps a nonzero operating point only
while I0 is below a flip current, and the flip current moves with the write device's threshold.
The calibration logic raises I0 code by code and keeps the highest code that still holds.

Our loop is the paper's circuit in mirror image. The nonlinear mirror is made of pfets and the
linear mirror of nfets, and the threshold that matters is that of 100 separate copies of the
gain cell's write transistor (pfet_01v8, 0.42 by 0.75 um).

## Blocks

| Cell | Contents |
|---|---|
| det_bias | weak-inversion beta multiplier (1 to 8 nfets, four resistor units), output copy NB, start-up, power-down |
| det_follower | 16 diode-connected DAC units fed with twice the bias current, which set the unit gate line VG, and a slew assist for start-up |
| idac5 | 31 DAC units in binary groups, each group steered to I0 or to ground by its CODE bit |
| det_loop | nonlinear pfet mirror, degenerated nfet mirror, kick, clamp and HOLD comparator |
| detector | the four cells joined, not a signoff cell |

## Interface

| Port | Direction | Function |
|---|---|---|
| DET_EN | input | high enables; low turns off bias, VG, DAC and clamps the loop at zero |
| KICK | input | high forces the loop high; released, the loop holds or decays |
| CODE0..CODE4 | input | DAC code, CODE0 is the LSB |
| HOLD | output | high while the loop holds; drives one kit buffer |
| VDD, VSS | supply | 1.62 to 1.98 V |

Every input is a CMOS level from a kit buffer. Each cell that needs the inverted enable or kick
makes it with its own kit inverter.

## Unit gate drive

The DAC units sit a few n U_T below threshold (about 0.93 V of gate drive at tt, 1.06 V at ss
and -40 C), but we do not make that drive with a source follower. det_follower is a diode of 16
DAC units fed with twice the bias current, so every current read off VG (the DAC, the comparator
reference, the assist detector) is an exact unit count times the bias. A follower's offset would
put a threshold of its own into Icut and break the resistor-ratio argument below. The price is
start-up speed, because VG must fall from VDD through close to a picofarad of gates (estimated).
A slew assist pulls VG down until eight units outrun a sink of a quarter of the bias current,
about 50 mV above the final level, and leaves the last step to the diode.

## How the loop works

The loop node that I0 feeds is the gate line of the nonlinear mirror, called I0 inside det_loop.
Fifteen wide reference pfets (8.4 by 0.75 um) are diode-connected on it, and the 100 write-size
sensing units share their gate and drive the nfet diode on node B. Two nfets of the same size
mirror node B back into the I0 node, with their common source on half a resistor unit (RD).

Let I_in be the current the nfet mirror sinks from the I0 node. The DAC supplies I0 of it, so the
reference diodes carry I_1 = I_in - I0, and they carry nothing at all while I_in is below I0. In
weak inversion the sensing array then carries

    I_2 = G_p (I_in - I0),   G_p = K_p exp((V_ref - V_unit) / (n U_T))

where K_p is the ratio of the arrays' W/L and V_ref - V_unit is the threshold difference
between the wide reference devices and the write-size units. The degenerated nfet mirror returns

    I_in = g I_2 exp(-u),   u = I_in R_D / (n_n U_T),   g = 2.

In the paper's terms the cut-off current of our nonlinear mirror is Icut = I0, and its output at
a fixed input current Icin is Icc = G_p (Icin - I0). This replaces equation 6. The paper's
condition (equation 2) asks that Icc move with the threshold faster than Icut. Here Icut is a count
of DAC units times the bias current and holds no write-device threshold at all, while Icc carries
exp(-V_unit / (n U_T)) through G_p. So dIcc/dVth is about -Icc/(n U_T) against a dIcut/dVth of
zero, and the detection condition holds for the threshold the way equation 7 says it does for
the paper's circuit. The kit scales its corner shifts with 1/W and 1/L, so the wide reference
devices move less than the units and V_ref - V_unit follows the units' corner.

A nonzero operating point needs a solution with I_in > I0. With G = g G_p the loop equation
becomes u0 = u - u exp(u) / G, where u0 = I0 R_D / (n_n U_T). Its largest u0 lies where
exp(u*) (1 + u*) = G, and that is the flip point:

    I_flip = (n_n U_T / R_D) u*^2 / (1 + u*).

The DAC's LSB is a unit count m times the bias current (n_n U_T / R_B) ln 8, so the flip code is

    I_flip / I_LSB = (R_B / R_D) u*^2 / ((1 + u*) m ln 8).

U_T cancels and only the ratio of matched resistor units is left, so the resistor corner does not
move the code. The sensitivity to the units' threshold is d ln(code) / dV_unit = -1 / (u* n U_T),
which is a few times weaker than a bare subthreshold current. For example, at tt the flip lies
near 14.9 LSB, and the step from tt to ss, which raises the units' threshold about 10 mV more
than the reference devices', moves it down by three codes.

Near the flip only the excess I0 discharges the loop, so the decay two codes above the highest
holding code sets the speed the gate nodes must have. The sensing array is 100 units, not 200,
and the reference devices are 15, to keep the I0 node near 0.4 pF (estimated from gate area).

## Sizes

| Devices | Size (um) | Reason |
|---|---|---|
| sensing array | 100 x pfet 0.42 / 0.75 | exact copies of the write device, each its own instance |
| reference diodes | 15 x pfet 8.4 / 0.75 | wide, so their corner shift is small |
| nfet mirror | 1 + 2 x nfet 8 / 1 | g = 2, low gate capacitance on B |
| RD | 2 x res_high_po 0.35 / 10 in parallel | the same unit as the bias resistor |
| bias resistor | 4 x res_high_po 0.35 / 10 in series | about 1.9 uA at tt |
| DAC and VG units | pfet 4 / 0.75 | write length; 16 on the diode, 31 in the DAC, 8 in the comparator, 8 in the assist detector |
| HOLD comparator | nfet 4 / 1 copy of B against 8 units | trips when the sensing array carries about 3.7 uA at tt |
| kick | nfet 0.42 / 2 on I0, pfet 0.42 / 2 on B | both gate nodes at once |

At tt the LSB is 0.234 uA and the unit gate drive is about 0.93 V. The loop draws 59 uA from
VDD with code 0 held, all blocks included, and 0.9 nA with DET_EN low (operating point, tt,
schematic). A transient at tt still shows 25 nA one microsecond after DET_EN falls, while the
nodes discharge. The kick draws a 157 uA peak for a few nanoseconds at its end.

## Detector study

`python3 tools/detector_study.py --jobs 2` writes tools/detector_study.csv. It runs the detector's
cells alone with the kit's model files chosen per process, resistor and capacitor corner. It
opens the loop at the gates of the nfet output mirror and bisects I0 until the holding crossing
of the open-loop curve disappears, so each flip current comes from ten DC sweeps. The code is
the flip current over the DAC's LSB, read at code 16. All figures below are schematic.

Flip point in LSB at 1.62 V (the 1.98 V rows differ by at most 1.2 LSB):

| Process | Res | -40 C | 27 C | 105 C |
|---|---|---|---|---|
| ss | high | 19.9 | 12.0 | 10.3 |
| ss | nom | 19.8 | 11.9 | 9.9 |
| tt | nom | 23.2 | 14.9 | 12.6 |
| ff | low | 27.0 | 18.0 | 14.9 |
| ff | nom | 27.1 | 18.0 | 15.2 |
| sf | nom | 12.4 | 8.3 | 8.1 |
| fs | nom | above 31 | 23.3 | 18.2 |

At 27 C the slow, typical and fast codes are 11, 14 and 17, three LSB apart. The resistor
corner moves the flip by 0.1 LSB at ss and 0.04 LSB at ff.

The threshold falls faster with temperature than the reference difference makes up for, and
the code follows it: at tt it drops from 23 at -40 C to 12 at 105 C. That is 10.6 LSB against
a tt to ff distance of 3.1 LSB, so the stretch target on drift is missed by a wide margin. The
fs die reads above 31 when cold, and the refresh table has to treat that code as the fast end.

## Mismatch

Ten seeds of the kit's tt_mm models (`.option seed=1` to 10, tt, 1.8 V, 27 C, same script) give
flip points from 13.2 to 16.9 LSB, codes 13 to 16, a sigma of 1.2 LSB. The LSB itself varies
by 4.7% and the flip current by 4.5%. The row asks for a spread of 1 LSB over 40 samples, so
this first cut misses it by a factor of three to four. A run of the detector testbench with
the calibration logic (`signoff sim signoff/rasp_keeper.toml detector --corner tt`, schematic)
was stopped after 31 of its 40 samples, which had given codes 13 to 17, and code 15 without
mismatch.

## Testbenches

`signoff sim signoff/rasp_keeper.toml loop --corner C` searches the highest code whose HOLD is
still high four windows (960 ns) after the kick is released, then runs the code below it and the
code two above it. The loop
current is read across RD, so the ratios need no resistor value. `signoff sim
signoff/rasp_keeper.toml startup --corner C` raises DET_EN and times I0 at code 16 into 1% of its
value at 2 us. Both measure I0 on a second idac5 that shares VG, which makes VG slower than in
use.

| Corner | Highest holding code | hold_ratio | off_ratio | I0 at 1, 16, 31 (uA) | Flip (uA) | Settle (ns) |
|---|---|---|---|---|---|---|
| tt | 14 | 1.000 | 0.033 | 0.235, 3.75, 7.26 | 3.39 | 172 |
| ss | 19 | 1.000 | 0.030 | 0.160, 2.55, 4.94 | 3.10 | 208 |
| ff | 14 | 1.000 | 0.025 | 0.335, 5.35, 10.37 | 4.85 | 150 |
| sf | 12 | 1.000 | 0.032 | 0.176, 2.82, 5.46 | 2.20 | 219 |
| fs | 18 | 1.000 | 0.017 | 0.276, 4.41, 8.54 | 5.10 | 179 |

The flip current in this table is I0 at the highest holding code plus half an LSB. The held loop
current at tt is about 10 uA (52.6 mV across RD), above the 4 to 8 uA aimed for.

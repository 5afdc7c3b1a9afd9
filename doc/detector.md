# Process detector

The detector measures how fast the write device is on this die and returns it as a 5-bit
code. It is a self-biased loop in the manner of "A Process Variation Detection Method"
(section 3): a linear mirror and a nonlinear mirror feed each other, and a current I0 shifts the
nonlinear mirror's transfer curve to the right. The loop keeps a nonzero operating point only
while I0 is below a flip current, and the flip current moves with the write device's threshold.
cal_ctrl raises I0 code by code in a five-trial search and keeps the highest code that still holds.

Our loop is the paper's circuit in mirror image. The nonlinear mirror is made of pfets and the
linear mirror of nfets, and the threshold that matters is that of 300 separate copies of the
gain cell's write transistor (pfet_01v8, 0.42 by 0.75 um) against ten wide reference pfets.

The leaf cells det_bias, det_follower, idac5 and det_loop are written by
`python3 tools/make_detector.py`, so every size below is a constant at the top of that script.

## Blocks

| Cell | Contents |
|---|---|
| det_bias | weak-inversion beta multiplier (n1 against eight n2, three resistor units in parallel) whose pfet diode of 48 DAC units is the DAC's gate line VG, start-up, power-down |
| det_follower | slew assist of VG for start-up |
| idac5 | 31 DAC units in binary groups, each group steered to I0 or to ground by its CODE bit, and a fixed sink of nine units |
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

Every input is a CMOS level from a kit buffer. Each cell that needs an inverted enable or kick
makes it with its own kit inverter.

## Bias and the DAC gate line

det_bias is a beta multiplier in weak inversion. n1 is a diode fed by 48 DAC units, and eight n2
devices of the same size carry the same current into three resistor units in parallel (R_B = R_u/3).
The core current is I_B = n_n U_T ln 8 / R_B, and it returns to VDD through a diode of 48 DAC
units. That diode is VG, so every current read off VG (the DAC, its offset sink, the HOLD
comparator's reference, the assist) is an exact count of units, each carrying I_B / 48. The feed of
n1 is made of the same units as the diode, because the ratio of a wide pfet to a row of narrow
units changes with current and the resistor corner then moved the code (doc/notes/det-bias-feed-ratio.md).

The start-up lifts NB until a copy of n1 (half its width) outruns a weak pull-up. The copy carries
half the core current, so SU falls at every corner once the core runs
(doc/notes/det-bias-start-release.md).

VG must fall from VDD through about 190 unit gates. det_follower pulls it down through an nfet
while eight units on VG are weaker than a sink of 6.5 units' worth taken from NB, and lets go a few
tens of mV above the final level, leaving the last step to the diode
(doc/notes/dac-gate-assist-body.md, doc/notes/det-bias-settling.md).

## How the loop works

The loop node that I0 feeds is the gate line of the nonlinear mirror, called I0 inside det_loop.
Ten wide reference pfets (40 by 0.75 um) are diode-connected on it, and the 300 write-size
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
a fixed input current Icin is Icc = G_p (Icin - I0). Icut is a count of DAC units times the bias
current and holds no write-device threshold, while Icc carries exp(-V_unit / (n U_T)) through G_p.
So dIcc/dVth is about -Icc/(n U_T) against a dIcut/dVth of zero, and the paper's detection
condition (equation 2) holds.

A nonzero operating point needs a solution with I_in > I0. With G = g G_p the loop equation
becomes u0 = u - u exp(u) / G, where u0 = I0 R_D / (n_n U_T). Its largest u0 lies where
exp(u*) (1 + u*) = G, and that is the flip point:

    I_flip = (n_n U_T / R_D) u*^2 / (1 + u*).

The DAC gives I0 = (c - 9) I_u at code c, because nine units are taken out of I0 through a 1 to 1
nfet mirror. With I_u = I_B / 48, R_B = R_u / 3 and R_D = R_u / 2 the flip code is

    c_flip = 9 + (2 x 48 / (3 ln 8)) u*^2 / (1 + u*) = 9 + 15.4 u*^2 / (1 + u*).

U_T and R_u cancel, so the resistor corner does not move the code. The offset lets one LSB be a
small share of the flip current while the code still sits near 16. For example, at tt, 1.8 V and
27 C the loop bench reads I_u = 1.392 uA and I_flip = 10.34 uA, so the flip is 9 + 7.4 = 16.4 LSB,
u* is 0.97 and the loop gain G is about 5. A small change of the units' threshold moves the code by

    dc / dV_unit = -15.4 u* / ((1 + u*) n U_T),

about -0.22 LSB per mV, or 4.5 mV per LSB with n near 1.3, if the units were deep in weak
inversion. Near the flip they run closer to moderate inversion, and the sensitivity run below
measures 8.3 mV of unit threshold per LSB. The kit's step from tt to ss or ff
moves the flip by about 1.3 LSB, so it changes the units' threshold against the reference diodes'
by about 11 mV.

Near the flip only the excess I0 discharges the loop, so the decay two codes above the highest
holding code sets how fast the loop nodes must be. The matched area adds about 1.5 pF to the I0 node
and 1.2 pF to B, so the currents were scaled with it: R_D is 1.7 kOhm, the LSB 1.4 uA at tt, and the
held loop current about 25 uA (doc/notes/detector-decay-area.md).

## Sizes

| Devices | Size (um) | Reason |
|---|---|---|
| sensing array | 300 x pfet 0.42 / 0.75 | exact copies of the write device, each its own instance so each draws its own mismatch |
| reference diodes | 10 x pfet 40 / 0.75 | wide, so their corner shift is small; write length |
| loop mirror | 1 + 2 x nfet 140 / 1 | g = 2, weak inversion at the held current so the nfet corner cancels, area for matching |
| RD | 2 x res_high_po 4 / 40 in parallel | the bias resistor's unit, so the code holds a ratio only |
| bias core | 1 + 8 x nfet 160 / 1 | K = 8, weak inversion at the core current, area for matching |
| bias resistor | 3 x res_high_po 4 / 40 in parallel | about 67 uA of core current at tt |
| DAC unit | pfet 1.5 / 3 | moderate inversion, which matches better per area than units near threshold; short enough that VG settles in time |
| DAC units | 31 in the DAC, 9 in the offset, 48 feed, 48 diode, 8 assist, 1 comparator | every current off VG is a unit count |
| offset mirror | 2 x nfet 14 / 6 | strong inversion for matching |
| HOLD comparator | nfet 10 / 1 copy of B against 1 DAC unit | trips well below the held current |
| kick | nfet 1 / 0.5 on I0, pfet 1 / 0.5 on B | both gate nodes at once |
| assist sink | nfet 21.7 / 1 | 6.5 units' worth of the core current |

The detector has 495 transistors, 5 resistors and 11 kit inverters (det_bias 111, 3, 1;
det_follower 12, 0, 2; idac5 52, 0, 5; det_loop 320, 2, 3). The first cut had 224, 6 and 10. The
device area (gate W x L and resistor bodies) is 3190 um2 of transistors and 800 um2 of resistor,
about 4,000 um2 in all. At four times the device area, as for the first cut, the drawn detector would
take about 16,000 um2. The bias core (1,440 um2) and the loop mirror (420 um2) are the largest
groups. It is not drawn.

## Codes at the corners

`signoff sim signoff/rasp_keeper.toml detector --corner C --samples 0` runs cal_ctrl in Icarus
around the detector (schematic, estimated wire loads) at the corner and at the rows' own
temperatures.

| Corner | Supply (V) | Temperature (C) | Code | Detector current at the decision (uA) | Off current (nA) |
|---|---|---|---|---|---|
| ss | 1.62 | 27 | 15 | 198 | 17 |
| tt | 1.8 | 27 | 16 | 247 | 18 |
| ff | 1.98 | 27 | 17 | 314 | 33 |
| ss | 1.62 | -40 | 17 | 190 | 14 |
| tt | 1.8 | 105 | 15 | 287 | 81 |
| ff | 1.98 | 105 | 16 | 355 | 430 |

The three codes at 27 C are one LSB apart, which meets detector_corner_separation_lsb (at least 1)
with nothing to spare. Calibration ends 1831 ns after the start (91 cycles). The detector current is
read at the decision of the last trial that held, and the off current is the average over the last
400 ns of the 4 us run, after CAL_DONE has dropped DET_EN. rtl/refresh_table.sv maps codes 11 to 16
to 1849 cycles (37.0 us), so tt and ff calibrated at 105 C both read 37.0 us and the stretch ratio is 1. One
detector run took 120 to 140 s on the shared machine.

The search reads one code above the study at ss (15 against 14 for ss, high resistors, 1.62 V) and
the same code at ff (17). At tt the study has no 1.8 V row and reads 15 at 1.62 V and 16 at 1.98 V.

## What the code measures

Both mirror arrays are pfets sharing a gate, so a threshold shift common to every pfet width cancels in
the loop. The code follows the kit's corners because the kit shifts narrow devices more than wide ones
(its delvto carries factors in 1/W and 1/L), and the loop resolves exactly that difference between the
write-size units and the reference diodes.

`python3 tools/detector_study.py --pfet-shift 20 --jobs 1` runs the study's open-loop search at
1.8 V, 27 C and nominal resistors with every pfet_01v8 of the four cells given 20 mV more threshold
through its delvto, whatever its size (schematic):

| Process | Flip (LSB) | Flip with 20 mV (LSB) | LSB (uA) | LSB with 20 mV (uA) |
|---|---|---|---|---|
| tt | 16.13 | 16.14 | 1.3919 | 1.3889 |
| ss | 14.85 | 14.86 | 1.3921 | 1.3890 |
| ff | 17.42 | 17.44 | 1.3915 | 1.3886 |

A 20 mV shift common to every width moves the flip by 0.01 to 0.02 LSB, while the kit's ss and ff
corners move it by 1.3 LSB each way. So the code does not measure the write device's absolute
threshold. It measures how much more the kit's corner moves a 0.42 by 0.75 um pfet than a 40 um wide
one, and it tracks the write device only as far as silicon follows that model.

## Temperature and supply

`python3 tools/detector_study.py --jobs 2` writes tools/detector_study.csv. It runs the detector's
cells alone with the kit's model files chosen per process, resistor and capacitor corner, at -40,
-10, 27, 60 and 105 C and both supply ends, and the tt mismatch samples 1 to 12 over the same
conditions. It opens the loop at the gates of the nfet output mirror and bisects I0 until the
holding crossing of the open-loop curve disappears. The code is the flip point rounded down, and the
flip point is the flip current over the DAC's unit plus the nine units of offset. All figures are
schematic. Four of its conditions rerun from the present cells (sf at 60 and 105 C and ss with high
resistors at 27 C, all at 1.62 V, and sample 5 at 1.98 V and 27 C) gave the CSV's figures to the last
digit.

Flip point in LSB, with the code in parentheses, at 1.62 V:

| Process | Res | -40 C | -10 C | 27 C | 60 C | 105 C |
|---|---|---|---|---|---|---|
| ss | high | 17.44 (17) | 15.86 (15) | 14.78 (14) | 14.40 (14) | 14.40 (14) |
| ss | nom | 17.35 (17) | 15.79 (15) | 14.69 (14) | 14.27 (14) | 14.21 (14) |
| tt | nom | 18.65 (18) | 17.09 (17) | 15.96 (15) | 15.51 (15) | 15.41 (15) |
| ff | low | 19.90 (19) | 18.32 (18) | 17.10 (17) | 16.55 (16) | 16.32 (16) |
| ff | nom | 20.09 (20) | 18.47 (18) | 17.25 (17) | 16.73 (16) | 16.57 (16) |
| sf | nom | 14.48 (14) | 13.62 (13) | 13.14 (13) | 13.07 (13) | 13.30 (13) |
| fs | nom | 23.25 (23) | 21.04 (21) | 19.25 (19) | 18.36 (18) | 17.84 (17) |

At 1.98 V every flip point is 0.28 to 0.44 LSB higher, and no code differs by more than one. The
resistor corner moves the flip by 0.07 to 0.20 LSB at ss and 0.15 to 0.25 LSB at ff, within the
0.5 LSB that the architecture allows.

No code rises with temperature at any process or sample. From -40 to 105 C the code falls by 3 to
4 codes at ss, tt and ff, 6 at fs and 1 at sf. At tt that is 3.2 LSB of flip point against a tt to ff
distance of 1.1 to 1.3 LSB at 27 C, so drift still dominates
and the refresh table must take every code a die reads over temperature. One flip point rises: sf
goes from 13.07 to 13.30 LSB between 60 and 105 C at 1.62 V (13.39 to 13.58 at 1.98 V). Its code stays
13, but `python3 -m pytest tests/test_detector_study.py` checks flip points as well as codes and
fails on it (doc/notes/detector-sf-hot-rise.md).

## Mismatch

The 40-sample run of the detector testbench is the locked check:
`signoff sim signoff/rasp_keeper.toml detector --corner tt --samples 40 -j 1` (tt, 1.8 V, 27 C,
seeds 1 to 40, schematic). Every one of the 40 samples read code 16, so
the raw spread is 0 LSB against the limit of 1 (detector_mismatch_high and detector_mismatch_low both
16). The detector current at the decision ranged from 236 to 256 uA. The whole run, 40 samples plus
the rows at 27 and 105 C, took 100 minutes (5976 s) on one core of the shared machine. The first cut read
13 to 17 in the same run.

The margin is smaller than the single code suggests. The flip points of the sensitivity run below
reach from 15.97 to 16.63 LSB at 1.8 V, and the search may read one code above the study near the flip,
so a larger draw could show codes 15 and 16 (or 16 and 17), still within the limit of 1.

The study's twelve tt samples (seeds 1 to 12) give these flip points:

| Supply (V) | -40 C | -10 C | 27 C | 60 C | 105 C |
|---|---|---|---|---|---|
| 1.62 | 18.50 to 19.20 | 16.96 to 17.56 | 15.86 to 16.35 | 15.41 to 15.85 | 15.32 to 15.70 |
| 1.98 | 18.86 to 19.55 | 17.33 to 17.92 | 16.19 to 16.69 | 15.73 to 16.17 | 15.60 to 15.98 |

Their sigma is 0.12 LSB at 27 C and 0.17 LSB at -40 C, where the LSB is smallest. A spread of 1 LSB
over 40 samples needs a sigma of at most 0.23 LSB and a mean away from a code boundary. At 27 C
the flip points straddle 16 at 1.62 V, so codes 15 and 16 both occur there, and at 1.98 V they lie
inside code 16.

`python3 tools/detector_study.py --sensitivity --samples 10 --jobs 1` leaves mismatch on one
matched group at a time (the kit's mismatch draw of every other device is made negligible) and
reads the flip point over ten seeds (101 to 110) at tt, 1.8 V and 27 C (schematic):

| Group | Flip sigma (LSB) | Sigma (mV of unit threshold) | Flip range (LSB) |
|---|---|---|---|
| sensing array | 0.049 | 0.41 | 16.14 to 16.30 |
| reference diodes | 0.027 | 0.23 | 16.08 to 16.18 |
| loop mirror | 0.068 | 0.56 | 16.07 to 16.28 |
| resistors (RD and bias) | 0.007 | 0.06 | 16.12 to 16.14 |
| bias core n1, n2 | 0.018 | 0.15 | 16.09 to 16.15 |
| bias feed units | 0.011 | 0.09 | 16.11 to 16.15 |
| VG diode units | 0.028 | 0.24 | 16.10 to 16.19 |
| DAC MSB group (16 units) | 0.080 | 0.66 | 16.01 to 16.26 |
| DAC lower groups | 0.000 | 0.00 | 16.13 to 16.13 |
| offset units and mirror | 0.052 | 0.43 | 16.03 to 16.21 |
| all at once | 0.225 | 1.88 | 15.97 to 16.63 |

The groups' sigmas add in quadrature to 0.134 LSB against 0.225 LSB with every device drawn at
once. The rest comes from devices in no group (the DAC's steering switches, the assist and start-up
devices) and from the draws acting together, and the run did not split it further. The sensing array,
the loop mirror, the DAC's MSB group and the offset sink are the groups that matter, each near
0.05 to 0.08 LSB. The sensing units give about 8.3 mV of threshold per LSB (from a 2 mV shift of the
sensing units alone in the same run), so the total is about 1.9 mV. The lower DAC groups read zero
because the study takes its LSB from the MSB group alone. Their own effect shows as the step from
code 15 to 16, whose error has a sigma of 0.07 LSB with them drawn and 0.11 LSB with all drawn.
The run took 48 minutes on one core of the shared machine.

### Earlier sizes

Each line is the sensitivity run of the study script at tt, 1.8 V, 27 C (schematic) on that
design's cells.

| Design | Sensing | Reference | Loop mirror | DAC unit | Bias core | Seeds | Flip sigma (LSB) | mV per LSB | Sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|
| first cut | 100 x 0.42 / 0.75 | 15 x 8.4 / 0.75 | 8 / 1 | 4 / 0.75 | 4 / 2 | 20 | 1.20 | 3.3 | 4.0 |
| resize A | 300 x 0.42 / 0.75 | 10 x 40 / 0.75 | 140 / 1 | 1.5 / 4 | 170 / 1 | 12 | 0.14 | 10.5 | 1.4 |
| resize B | 300 x 0.42 / 0.75 | 10 x 40 / 0.75 | 140 / 1 | 1.5 / 4 | 160 / 1 | 12 | 0.20 | 9.1 | 1.8 |
| present | 300 x 0.42 / 0.75 | 10 x 40 / 0.75 | 140 / 1 | 1.5 / 3 | 160 / 1 | 10 | 0.23 | 8.3 | 1.9 |

In the first cut the bias (0.64 LSB), the nfet mirror (0.49 LSB) and the VG follower (0.33 LSB)
dominated. Resize A, with about eight times the matched area, met the sigma but kept the first cut's
currents (RD near 4.4 kOhm), and its loop was too slow to decay two codes above the flip
(doc/notes/detector-decay-area.md). Resize B scaled the currents with the area (RD 1.7 kOhm, three
bias resistor units in parallel). The present design shortens the DAC units from 4 to 3 um so that
VG settles within 240 ns at ss (doc/notes/det-bias-settling.md), and widens the offset mirror from
10 / 4 to 14 / 6.

## Start-up and loop

`signoff sim signoff/rasp_keeper.toml startup --corner C` raises DET_EN with the supply up and times
I0 at code 16 into 1% of its value at 2 us (bias_settle_ns, the locked row). A second case ramps VDD
from 0 V over 1 us with DET_EN already high and times I0 from the end of the ramp
(bias_settle_ramp_ns). `signoff sim signoff/rasp_keeper.toml loop --corner C` searches the highest
code whose HOLD is still high four windows (960 ns) after the kick is released, then runs the code
below it and the code two above it. The loop current is read across RD, so the ratios need no
resistor value. Both benches measure I0 on a second idac5 that shares VG, which makes VG slower than
in use, and both print no figure when any measure behind one failed.

Results of those two benches (schematic, each corner's own supply and temperature):

| Corner | Highest holding code | hold_ratio | off_ratio | I0 at 1, 16, 31 (uA) | LSB (uA) | Held RD (mV) | bias_settle_ns | bias_settle_ramp_ns |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 1.000 | 0.062 | -11.23, 9.65, 30.53 | 1.392 | 41.9 | 127.6 | 16.8 |
| ss | 17 | 1.000 | 0.076 | -8.05, 6.97, 22.00 | 1.002 | 38.7 | 207.6 | 125.1 |
| ff | 16 | 1.000 | 0.047 | -15.83, 13.51, 42.85 | 1.956 | 53.1 | 79.7 | 11.8 |
| sf | 14 | 1.000 | 0.078 | -9.25, 7.95, 25.15 | 1.147 | 31.8 | 171.6 | 58.5 |
| fs | 17 | 1.000 | 0.072 | -12.91, 11.29, 35.49 | 1.614 | 57.0 | 170.0 | 11.5 |

The locked rows ask for a hold_ratio of at least 0.9, an off_ratio of at most 0.1 and a
bias_settle_ns of at most 240 ns, and every corner meets them. The slowest start is ss, 1.62 V,
-40 C, with 32 ns to spare. I0 is negative at code 1 because of the nine-unit offset. RD is
about 1.7 kOhm, so the held loop current is about 19 to 34 uA. On the machine shared with other runs,
one loop run took 47 to 57 s and one startup run 26 to 35 s per corner.

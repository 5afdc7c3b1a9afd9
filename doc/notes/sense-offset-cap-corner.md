# Sense offset that follows the capacitor corner

## What failed

The crossings run (`make crossings`, array and sense columns extracted) showed the sense latch's
offset without mismatch at +46.8 mV at ff with high resistors and capacitors, against -1.9 mV at
ff with low ones, and +28.3 mV at ss (high) against -7.0 mV at ss with low ones, and +40.0 mV at
ss and 1.98 V. The read limit of 90 mV assumes a mean of -10 mV. At ss and 1.98 V, -40 C, the
margin bench then read its high 0 as a 1 with 89 mV at SAE, and at ss with low resistors and
capacitors the worst 0 kept only 58.1 mV.

## Cause

The reference was held on a 2.8 x 2.8 um MIM capacitor and the bitline is not. When SAE rises,
TAIL falls from about 0.9 V (1.35 V at ff) to 0 V and the input pair's channels form, which
draws charge from both gates. The step that this leaves on each input is that charge over the
node's capacitance. The MIM model gives 14.5 fF at low capacitors, 17.4 fF nominal and 20.7 fF
at high, while the bitline's load and wire do not move with the capacitor corner.

We confirmed it with the node voltages of the sense_offset bench on the extracted column (a copy
of each run's deck saving more nodes), at the step where RBL sits about 10 mV below the hold.
From just before SAE to 0.4 ns later the two inputs fell by:

| Corner | RBL | MIM hold | Difference |
|---|---|---|---|
| ss (high capacitors) | 150.0 mV | 136.5 mV | -13.5 mV |
| ss_low_rc | 153.4 mV | 168.4 mV | +14.9 mV |
| ff (low capacitors) | 279.1 mV | 302.1 mV | +23.0 mV |
| ff_high_rc | 276.3 mV | 247.1 mV | -29.2 mV |

RBL's step stays within 4 mV at one process while the hold's moves by 32 to 55 mV, which is the
offset's spread between the crossings.

## Fix

The hold is now an nfet_01v8 gate over a channel tied to VSS, 2.0/1.0 um. The hold sits at
VDD - 0.2 V, so the channel is always inverted, and the gate gives 15.6 to 16.3 fF from 1.0 to
1.8 V, within 0.5% between ss, tt and ff (an AC run of a scratch deck). No capacitor corner
moves it, and it takes a quarter of the MIM's area.

Each trial replaced the MIM line in scratch copies of the extracted netlist, and ran the
sense_offset bench without mismatch. The offsets with the A inputs still include the latch's
hysteresis (doc/notes/sense-latch-history.md), so the middle of its two directions is given.

| Trial | ss, ss_low_rc | ff, ff_high_rc | tt | ss_cold_high |
|---|---|---|---|---|
| nfet 2.2/1.0, nand A inputs (middle of up and down) | +6.1 mV | +13.4 mV | +11.0 mV | +11.9 mV |
| nfet 2.2/1.0, nand B inputs | +6.2 mV | +13.4 mV | +8.4 mV | +11.9 mV |
| nfet 2.0/1.0, nand B inputs | -0.5 mV | +1.0 mV | +1.4 mV | -0.2 mV |

Each pair of capacitor corners now gives the same offset to 0.1 mV. The column was drawn with
2.0/1.0 (doc/layout.md). Our first layout had the hold's gate contact next to PRE_N, which lifted
the hold about 7 mV further when PRE_N rose and gave offsets of -5.5 to -0.3 mV. With the
contact moved to the far side, the same bench on the extracted layout gives:

| Corner | Offset without mismatch (was) |
|---|---|
| tt | -0.9 mV (+17.9) |
| ss | -2.3 mV (+28.3) |
| ss_low_rc | -2.3 mV (-7.0) |
| ss_cold_high | +2.0 mV (+40.0) |
| ff | -1.4 mV (-1.9) |
| ff_high_rc | -1.4 mV (+46.8) |
| sf | +1.9 mV |
| fs | -2.9 mV |

With mismatch, `signoff sim signoff/rasp_keeper.toml sense_offset --corner ff --samples 40 -j 2`
gives a sigma of 7.89 mV and a mean of -0.5 mV (row sense_offset_sigma, at most 10 mV), against
8.09 mV in the CI run of commit ec0d097. The first layout gave 8.97 mV and -1.5 mV. Forty samples
resolve a sigma to about 1 mV.

The memory benches were run on the netlist before the change (commit deefb76) and after it, with
`signoff sim signoff/rasp_keeper.toml BENCH --corner C --samples 0 -j 1`, array and columns
extracted, the rest schematic:

| Bench | Corner | Before | After |
|---|---|---|---|
| access, read access | ss | 5.114 ns | 5.144 ns |
| access, fresh 0 margin | ss | 195.9 mV | 195.5 mV |
| read_swing, worst 0 margin | ss | 176.6 mV | 170.4 mV |
| read_swing, worst 0 margin | sf | 167.8 mV | 164.5 mV |
| margin, worst read | fs | 157.3 mV | 162.8 mV |
| margin, worst read | ff | 173.5 mV | 172.2 mV |
| power, refresh sweep of all 1s | tt | 107.95 pJ | 108.27 pJ |

At SAE the sampled reference now sits 3 to 6 mV higher at ss and sf, where the hold (16 fF) is
smaller than the MIM was (20.7 fF at ss, 17.4 fF at sf), so the raw 0 margins there lost as
much. The latch's own
offset at ss went from +28.3 to -2.3 mV, so a 0 is read with more to spare than before.

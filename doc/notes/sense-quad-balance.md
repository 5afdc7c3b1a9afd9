# Sense latch biased by its input quad

## What failed
The first sense column layout read every input as a 1. With RBL 50 mV above or below the
sampled reference, `signoff sim signoff/sense_column.toml sense_column_decide --corner tt`
gave three wrong reads out of five on the extracted netlist, while the schematic read all
five right.

## Cause
The input pair was one four-finger diffusion, A B B A, with contacts X_ZERO, TAIL, X_ONE,
TAIL, X_ZERO. X_ZERO had both end drains and X_ONE only the shared one in the middle, so
X_ZERO carried twice the drain junction (0.435 against 0.22 um2) and 0.77 fF more wire
(2.98 against 2.21 fF). Its node fell more slowly when SAE rose, and the ONE side won.

## Fix
The quad is now two diffusions of two fingers, A B | B A, each with a shared TAIL source in
the middle and a drain at each end. Each X node has two end drains (0.87 um2), and the X_ZERO
and X_ONE tracks in the channel mirror each other, which leaves 3.51 against 3.28 fF of wire.
The extracted column reads 50 mV right both ways at every corner.

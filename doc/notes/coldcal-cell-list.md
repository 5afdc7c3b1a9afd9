# coldcal lost its clock gate after the pin buffers changed

## What failed

The first `make -k -j2 coldcal-crossings` after the periphery trim stopped at once at both
crossings: ngspice reported `unknown subckt ... sky130_fd_sc_hd__dlclkp_1` for the macro's clock
gate, so no figure came out.

## Cause

coldcal is a command bench, and its `cell` list in signoff/rasp_keeper.toml names the kit cells
that its decks need beside the project's blocks. tools/make_top.py had moved the memory pins to
buf_1 and the clock gate to dlclkp_1, but the list still named buf_2 and dlclkp_2. The plain decks
were not affected, because signoff finds their kit cells itself.

## Fix

The list now names sky130_fd_sc_hd__buf_1, buf_2 and dlclkp_1. Both crossings then ran to the end
(doc/runs.md), and coldcal at ff passed in the CI run of commit ec0d097. When a kit cell of the top
changes, the `cell` lists of coldcal, margin and hold_disturbed must follow.

# $isunknown on a concatenation in Icarus

## What failed

While trying cal_ctrl's reset in Icarus 13.0, `$isunknown({det_en, kick, code, cal_done,
det_code, interval})` returned 1 right after rst_n fell, although every one of those outputs was
printed as known and `$isunknown` of each one alone returned 0. The same call on a
concatenation of plain variables of over 32 bits also returned 1.

## Cause

An Icarus fault in `$isunknown` on some concatenations. The outputs themselves are known, since
every flop of cal_ctrl has a reset value.

## Fix

A reset test checks each output with its own `$isunknown` call.

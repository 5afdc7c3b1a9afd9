# Planted array fault no longer applied

## What failed
The first gc_array with generated devices was DRC clean and matched in LVS, but
`signoff run signoff/gc_array.toml -j 2` ended in SIGNOFF FAIL: the faults check could not
apply tests/faults/gc_array_missing_rbl_via.patch ("1 out of 1 hunk FAILED"), so the planted
missing RBL via was never tried.

## Cause
That cut let the generator draw the mcons on the bitline contacts (viadrn and viasrc at 100),
so the line `mcon $x_diff 0` went out of layout/gc_array.tcl. The patch uses it as context.

## Fix
The generator now draws the devices up to li only (viasrc, viadrn and viagate at 0), and the
script paints every mcon with the wiring, as the painted cell did. The patch applies again
and LVS catches the fault.

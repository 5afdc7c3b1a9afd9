# Icarus assertion on a fork inside an automatic task

## What failed

After the host learned to compare Q one period late, the whole-macro run ended after calibration
with vvp's assertion `of_JOIN_DETACH: child->wt_context==0 || ...` and exit code 134.

## Cause

The late comparison was a `fork ... join_none` inside an automatic task called from an `always`
block. Icarus 13 does not support detaching such a thread from an automatic context.

## Fix

The strobe and the late comparison are plain `always` blocks, and the word to compare is carried
to the late strobe by non-blocking assignments with an intra-assignment delay. A standalone
Icarus run of the host against a memory model with the same delay read 32 words with no error.

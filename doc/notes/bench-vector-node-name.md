# Detector testbench measure that read its own mark

## What failed

After the detector testbench was given unset marks for every measure, all five HOLD measures
failed with "out of interval" and the bench printed no figures, although the run was complete.

## Cause

The mark was stored as a vector named hold. The output node is also HOLD, and ngspice resolves
v(hold) to a vector of that name, so the measure searched the one-point mark instead of the node.

## Fix

The marks now have names that no node uses (hold_level, trial_current).

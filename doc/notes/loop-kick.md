# Kick that did not lift the loop

## What failed

A 40 ns kick that pulled only the pfet gate node down left the nfet gate node near 0.2 V,
and the loop decayed at every code.

## Cause

The nfet gate node carried about 0.4 pF of 2 by 8 um mirror devices. The sensing array
reached full current only after the pfet gate node had fallen, which left too little of the
40 ns to charge the nfet gates.

## Fix

The kick now pulls the pfet gate node down and the nfet gate node up at the same time, and
the nfet mirror devices are 8 by 1 um.

# LVS refuses the circuits' wire loads

## What failed
The first LVS of gc_array and of sense_column stopped at once: "the schematic holds ideal
elements, which can't be drawn", naming Crbl0, Cwbl0 and the other estimated wire loads in
circuits/gc_array.sp, and Ctail_wire, Cx_zero_wire and the rest in circuits/sense_column.sp.

## Cause
The circuits carry their estimated wire loads as ideal capacitors inside the block's own
subcircuit, which is right for simulating the schematic. A layout holds only devices, so
signoff's LVS cannot match them.

## Fix
layout/build.sh writes build/layout/gc_array.sp and build/layout/sense_column.sp, the circuits
without their capacitor lines, and the analog configurations compare the layouts with those.
Moving the loads out of the drawn blocks' subcircuits, to the level that joins them, would let
the configurations use the circuit files directly.

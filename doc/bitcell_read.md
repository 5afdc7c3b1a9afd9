# Bitcell read currents

The gain cell stores a 1 at or above VDD and a 0 near the write device's threshold,
because the pfet write device cannot pull its drain below about |Vtp|. The read
therefore depends on the ratio between the read current of a 1 and of a 0. It is
smallest where the write pfet is slow (a high 0) and the read nfet fast, which in
this PDK's model files is the section sf, so we measured it there when cold.

## Bench

benches/bitcell_read.sp holds two cells on one write and one read wordline. One
cell is written a 0 and the other a 1 through their own write devices (WWL low for
5 ns, bitlines driven through 200 ohm), the write wordline closes, and 4 ns later
RWL falls to 0 V. Each read bitline is held at VDD by a source whose current is the
read current, measured 2 ns after RWL falls.

```
signoff sim signoff/rasp_keeper.toml bitcell --corner sf
```

## Result

Schematic, corner sf (1.62 V, -40 C), from the command above:

| Figure | Stored 1 | Stored 0 |
|---|---|---|
| Storage node after the write | 2.29 V | 1.26 V |
| Read current | 48.4 uA | 2.48 uA |
| Ratio of 1 to 0 | 19.5 | |

The same bench at tt gives a ratio of 82 (SN 2.39 V and 1.14 V).

Note that a fresh 1 sits well above VDD. When WWL rises at the end of a write, the
write device's channel charge and overlap capacitance push the storage node up by
0.5 to 0.7 V, because the node has little capacitance of its own while the read
device is off. The same kick lifts a written 0 by about 0.3 V, which is included
in the 1.26 V above.

## Read scheme chosen

A ratio of 19.5 is far above the limit of two at which a WWL underdrive would be
needed, so wl_driver has none. The first cut precharged RBL to VDD, pulled the
selected RWL to 0 V, and fired a StrongARM latch against VREF (200 mV below VDD) once a
replica bitline, discharged by two cells held at VDD, crossed an inverter's
threshold. In benches/access.sp a fresh 1 then swung 252 mV (fs) to 887 mV (sf)
and a fresh 0 at most 45 mV (ff). The read now pulls RWL down only to a shared
read source with a 4.3 kOhm resistor to VSS and times SAE from a replica cell in
each row; doc/memory.md gives the whole read window.

# Layout

Two blocks are drawn: the cell array with its replica column (gc_array) and one sense column
(sense_column). Each is a Magic Tcl script in layout/ that places the kit's device generators and
paints the wiring, and `sh layout/build.sh` runs them into build/layout/, where each block's GDS
sits beside a copy of its schematic without the estimated wire loads (see below). Each block has a
configuration of kind analog of its own, signoff/gc_array.toml and signoff/sense_column.toml, which
checks DRC, LVS and one row on the extracted netlist at the five corners of signoff/corners.toml.

```
sh layout/build.sh                                            # both GDS files and schematic copies
signoff run signoff/gc_array.toml -j 2 --out /tmp/layout-runs/gc_array
signoff run signoff/sense_column.toml -j 2 --out /tmp/layout-runs/sense_column
$PYTHON_EXE layout/picture.py gc_array doc/gc_array.png      # the pictures below
```

## Array

![gc_array](gc_array.png)

The bitcell is 1.245 um wide and 2.64 um tall. Both devices are placed by the kit's device
generator (sky130_fd_pr__pfet_01v8 and sky130_fd_pr__nfet_01v8, one finger, no guard ring, one gate
contact, contact coverage 10% on the gate, no mcons) and turned 90 degrees, so the write pfet
(0.42/0.75 um) sits above the read nfet (0.42/0.5 um) in one column of diffusion, with WBL's contact
at the top edge of the cell and RBL's at the bottom edge. Rows are mirrored in turn, so the row
above or below draws the same bitline contact on the same spot and the two rows share it. Rows
2k+1 and 2k+2 share one n-well strip that runs along the row. SN is local interconnect from the
write device's lower contact to the read device's gate contact, which sits beside the diffusion.
Both gate contacts are on the same side of the cell, so the cell can be tiled without mirroring
in x. Everything above li (mcons, metal, vias) and the n-well strip are painted by the script.

The pitch follows the generator's geometry. It places a diffusion contact 0.06 um from the gate and
0.06 um inside the diffusion end, where a hand-drawn cell can use 0.055 and 0.04 um, so the column
of two devices, two inner contacts and the well gap between them is 2.64 um tall. It also puts
0.08 um of poly around the write gate's contact, so that poly ends 0.695 um to the right of the diffusion
centre, and with 0.21 um of poly spacing to the next cell's gate the cell must be 1.245 um wide.
The painted cell that came before was 1.22 x 2.58 um (3.15 um2), and the generated one is
3.29 um2, 4.4% more. In exchange the devices' own diffusion ends are now the generator's, and the
extracted junctions at SN and RWL (0.1218 um2) equal those of circuits/gc_bitcell.sp.

| Net | Layer | Direction |
|---|---|---|
| WWL, RWL | metal1 | horizontal, one pair a row |
| WBL, RBL | metal2 | vertical, one pair a column |
| SN | local interconnect | inside the cell |
| VDD, VSS | metal2 straps in the tap columns, metal3 rails below the array | |

The floorplan from left to right is a tap column, data columns 0 to 7, a tap column, data columns
8 to 15, the replica column and a last tap column. Row 0 is at the top, farthest from the bitline
pins. The wordline drivers are meant to sit to the left, where the WWL and RWL pins are, so the
replica column (column 16) sees the whole length of its row's wordlines, like data column 15. The
replica cells are ordinary bitcells on their row's WWL and RWL, with their own WBL_REP and RBL_REP.

Each tap column holds an n-tap on every shared WBL line (inside the n-well strip) and a p-tap on
every shared RBL line, tied to a VDD and a VSS strap on metal2. No diffusion is more than five
cells (about 6 um) from a tap. The straps end on the VDD and VSS rails on metal3 below the array.

| Pitch | Value |
|---|---|
| Column (bitcell width) | 1.245 um |
| Row | 2.64 um |
| Tap column | 1.0 um |
| Array with taps and rails | 24.17 x 45.13 um |

The ports are labelled on metal in the top cell: WWL0..15 and RWL0..15 on metal1 at the left edge,
WBL0..15, RBL0..15, WBL_REP and RBL_REP on metal2 at the bottom edge, VDD and VSS on the metal3
rails.

## Sense column

![sense_column](sense_column.png)

The sense column is 7.32 um wide, six bitcell pitches, so sixteen columns stand in six tiers under
the array, each tier taking every sixth bitline. The width is set by the StrongARM's input pair,
two 1.5 um fingers a device, and its 2 um cross-coupled nfets (sized for offset in
doc/notes/sense-offset.md and doc/notes/kit-cell-parasitics.md). The
latch is mirrored about its centre line: the bitline half (X_ZERO, OUT_ZERO) on the left and the
reference half on the right. From the bottom up:

| Band | Contents |
|---|---|
| SR latch | the two kit nand2_1 cells between the VSS and VDD rails (metal1, full width), Xset flipped so that each B input is on the outer side, with well and substrate taps beside them; Q and QB leave on metal1 pins |
| pfets | reset pfets of X and OUT, and the cross-coupled pfets, all sources on the VDD rail |
| gate band | SAE bars for the reset gates and the tail, the OUT gate columns, and the cross-coupling on metal2 |
| nfets | cross-coupled nfets above their pfets, the tail beside them |
| channel | metal2 tracks for TAIL, X_ZERO, X_ONE and VSS, and a substrate tap |
| input quad | Xin_bitline and Xin_reference, A B \| B A |
| gate lines | RBL on metal2 to the A fingers, VREF_COLUMN on metal1 from the B fingers |
| sampling | VREF and VDD lines on metal2, the precharge and reference sample pfets, PRE_N on metal1 |
| reference hold | the nfet hold (2.0/1.0 um) and its substrate tap, with RBL passing beside it on metal2 to the top edge |

SAE runs across the column on metal3 and joins the left and right gate groups. VDD reaches the
sampling pfets on a metal4 strap at the left edge, and VSS reaches the tail, the substrate taps
and the hold's source and drain on a metal4 strap at the right. The hold's gate contact is on its
far side from PRE_N, and VREF_COLUMN reaches it on metal3. With the contact next to PRE_N and a
metal2 riser, PRE_N's rising edge lifted the hold about 7 mV more at ss, which came off every
0's margin.

The OUT nodes drive the B inputs of the nand2 pair, whose nfets sit on VSS, so each OUT node
carries the same load whatever Q holds (doc/notes/sense-latch-history.md). The reference is held
on an nfet gate rather than a MIM capacitor, because the MIM moves with the capacitor corner and
the bitline does not (doc/notes/sense-offset-cap-corner.md).

### Common-centroid input pair

Each input device is drawn as two fingers of 1.5/0.5 um, and the four fingers stand in one row as
A B | B A in two diffusions of two fingers each. In each diffusion the fingers share a TAIL source
in the middle and have their own drains at the ends, so every finger lies between an outer drain
and the shared source, and A and B see the same diffusion ends. The two X nodes get two outer
drains each (0.87 um2 of junction on each), and the X_ZERO and X_ONE tracks in the channel mirror
each other. No dummy fingers are drawn, because the rules do not need them. A first cut with one
four-finger diffusion left X_ONE with half the drain of X_ZERO and read every input as a 1
(doc/notes/sense-quad-balance.md).

Extracted wiring capacitance of the latch nodes, from the netlist of the run above (Magic,
capacitance only, coupling included):

| Node | ZERO side | ONE side |
|---|---|---|
| X | 3.51 fF | 3.27 fF |
| OUT | 4.58 fF | 4.66 fF |
| RBL / VREF_COLUMN | 2.50 fF | 3.10 fF |

LVS merges parallel fingers, so the schematic's `nf=1` lines match the layout as they stand. For
its own simulation to see the layout's junctions, the input pair's lines would read
`w=3.0 l=0.5 nf=2 ad=0.87 as=0.435 pd=7.16 ps=3.58`.

### Ports

| Port | Layer | Place |
|---|---|---|
| RBL | metal2 | top edge |
| VREF | metal2 | line across the column |
| PRE_N | metal1 | line across the column |
| SAE | metal3 | line across the column |
| Q | metal1 | over the SR latch |
| VDD, VSS | metal1 | rails across the column |

## Comparison with the schematic

The circuits carry estimated wire loads as ideal capacitors, which no layout can match, so signoff
refuses them in LVS. build.sh therefore writes build/layout/gc_array.sp and
build/layout/sense_column.sp, the circuits without their capacitor lines, and the two
configurations compare the layouts with those. The extracted netlist replaces the whole block in
simulation, so the estimated loads are dropped there too.

## Results

From `signoff run signoff/gc_array.toml -j 2` and `signoff run signoff/sense_column.toml -j 2`
(the commands above), on the extracted layouts. Both end in SIGNOFF PASS.

| Check | gc_array | sense_column |
|---|---|---|
| DRC (KLayout deck and Magic full rules) | no violation | no violation |
| LVS | 544 devices and 68 ports match | 22 devices and 7 ports match |
| Area (CELL.area_um2) | 1090.6 um2 | 157.9 um2 |
| Wiring capacitance (CELL.wiring_fF) | 507 fF | 33.0 fF |
| Planted fault | gc_array_missing_rbl_via caught by LVS | none |
| Run time on 2 cores | 65 s | 25 s |

The array's row is a write and a read of the far cells. benches/gc_array_read.sp writes a 1 into
data column 15 and the replica cell of row 0 and reads them, then writes a 0 into column 15 and a 1
into the replica and reads again. RBL15 ends in a sense column (schematic) with SAE low and RBL_REP
in the replica comparator (schematic) with GO low, which precharge and load them as in the memory.
The ratio is the 1's bitline swing over the 0's when the replica has swung 300 mV, and it must be at
least 2, below which wl_driver would need a WWL underdrive (doc/bitcell_read.md).

| Corner | SN after writing 1 / 0 | Replica to 300 mV | Column 15 to 300 mV | 1's / 0's swing then | Ratio (row, at least 2) |
|---|---|---|---|---|---|
| tt | 2.38 / 1.21 V | 0.201 ns | 0.129 ns | 492 / 14.6 mV | 33.7 |
| ss | 2.20 / 1.28 V | 0.231 ns | 0.150 ns | 485 / 23.3 mV | 20.8 |
| ff | 2.40 / 1.11 V | 0.225 ns | 0.144 ns | 492 / 11.8 mV | 41.8 |
| sf | 2.17 / 1.32 V | 0.195 ns | 0.126 ns | 491 / 43.8 mV | 11.2 |
| fs | 2.03 / 0.99 V | 0.406 ns | 0.260 ns | 475 / 8.4 mV | 56.6 |

Extracted wire on the far lines, coupling included: RBL15 10.3 fF, RBL_REP 10.4 fF, WBL15 10.1 fF,
RWL0 5.8 fF and WWL0 8.0 fF, against the 10 fF a bitline and 12 fF a wordline that
tools/make_array.py estimates. Each storage node carries 0.53 fF of wiring of its own. The larger
cell adds 2 to 5% to each line (the painted cell gave 10.1, 10.2, 9.8, 5.6 and 7.7 fF), and the
worst ratio, at sf, went from 11.5 to 11.2.

The sense column's row is benches/sense_column_decide.sp. Five reads in turn put RBL 50 mV (the
specification's sense margin) above, below, above, below and above the sampled reference, so Q
flips on each of the last four, and the row is the longest time from SAE to Q at VDD/2 with every
Q right. The read access at ss is budgeted at 5 ns against the specification's 6 ns: input and
timing 0.6, decode and RWL 1.2, bitline 2.2, latch 0.5 and output 0.5 ns. With every other part
on its budget the latch may take 1.5 ns, which is the row's bound. Its own share of 0.5 ns is
missed at every corner but ff. With the kit cells extracted the whole read access at ss is
5.61 ns (access bench, a word of sixteen 1s, design run, doc/runs.md), over this 5 ns budget and
within the specification's 6 ns. A second pass at 20 mV is a stretch row.

| Corner | SAE to Q at 50 mV (row, at most 1.5 ns) | Wrong reads at 20 mV (stretch, 0) | SAE to Q at 20 mV |
|---|---|---|---|
| tt | 0.50 ns | 0 | 0.57 ns |
| ss | 0.67 ns | 0 | 0.77 ns |
| ff | 0.43 ns | 0 | 0.47 ns |
| sf | 0.57 ns | 0 | 0.66 ns |
| fs | 0.71 ns | 0 | 0.80 ns |

These come from `signoff run signoff/sense_column.toml` on this netlist (SIGNOFF PASS), outside CI.

Before the nfet hold and the B inputs, ss and ff read two of the five 20 mV reads wrong
(doc/notes/sense-latch-history.md). With `--schematic` the same bench gave 0.48 ns at tt and
0.62 ns at ss for 50 mV on the earlier column with 3/0.4 cross-coupled devices, with every 20 mV
read right, so its layout added about 0.2 ns.

## Not done

- Wire resistance is not extracted (capacitance only), and no antenna check is run.
- The array and sense columns are not assembled with the periphery, so the six tiers of sense
  columns, their routing to the bitlines, the write drivers, the wordline drivers, ctrl_timing and
  the detector are not drawn. The benches of the main configuration run the two drawn blocks as
  extracted and the rest as schematics with estimated wire loads.
- No LEF is written.

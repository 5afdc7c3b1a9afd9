# Replica cell written below the data 1s

## What failed

In a copy of the power bench that saves the storage nodes (tt, array and columns extracted, netlist
of commit deefb76), the replica cell of row 5 held 1.98 V after its refresh while the data 1 beside
it held 2.29 V. Before that refresh the two stood at 2.05 and 2.19 V. The replica is meant to hold
a 1 exactly like the word it times, so SAE waited for a weaker cell than the data, and a fresh 1
had swung 0.58 V by SAE and 0.66 V by the time RWL came back.

## Cause

WBL_REP came from WBL_EN through a buf_1, two light stages. The data WBLs went through an and2
onto the 16-input enable line and then an a22o. At the end of the write-back the replica's storage
node began to fall 6.6 ns after the bench's clock edge, while WWL5 was still at 0 V, so WBL_REP
had already dropped and the cell lost its write boost through its open write device. The data
WBLs fell 0.4 ns later, when WWL5 was already at 1.3 V.
The buf_1 had been added for the same loss at sf (doc/notes/window-timer.md), but at tt it still
left WBL_REP early.

## Fix

WBL_REP is now a nand2_1 of WBL_EN_D_N and WBL_EN_R_N, the active-low enables that drive the
data WBLs' o22ai (doc/notes/refresh-energy-trim.md). It falls on the same edge and through the
same two series nfets as a data WBL, at every corner. A buf_1 after the WBL delay gate keeps all
WBLs about as far behind WWL as the a22o did. In the same copy of the bench, on the netlist with
this fix and the other changes of that note, the replica held 2.27 V and the data 1 2.29 V after
the refresh, SAE came 2.55 ns after the edge instead of 2.71 ns, and a 1 had swung 0.46 V by SAE.

The replica now trips earlier for fresh 1s, which shortens reads and leaves the 0s more margin.
After a long hold the write boost has leaked from both cells, so the margin bench is not moved by
this change. The runs on the final netlist are in doc/notes/refresh-energy-trim.md.

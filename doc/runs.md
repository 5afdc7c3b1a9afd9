# Recorded runs

Runs made while designing, outside CI, each of one bench at one corner unless it says otherwise.
Each says whether the array and the sense columns were schematic or extracted. The CI run repeats
every row at its corners; its figures are in the README and at the end of this page.

## Design runs

| Run | Corner | Figures | Netlist |
|---|---|---|---|
| `signoff sim signoff/rasp_keeper.toml margin --corner fs` | fs, 1.62 V, 105 C | worst margin 168.3 mV, then 176.4 mV back to back; row never written sensed at 10.51 ns | schematic, 32 us hold |
| `signoff sim signoff/rasp_keeper.toml margin --corner ff` | ff, 1.98 V, 105 C | 121.8 mV, then 136.8 mV; row never written sensed at 10.33 ns | schematic, 32 us hold |
| the same at fs | fs | 167.1 mV, then 175.5 mV | array and columns extracted, 32 us hold |
| the same at fs with tests/faults/replica_inputs_swapped.patch applied to a copy | fs | 50.6 mV, so the row read_margin_leaky_cell (at least 90 mV) fails | extracted |
| `signoff sim signoff/rasp_keeper.toml sense_offset --corner ff --samples 40` | ff | offset mean -10.0 mV, sigma 8.99 mV (first latch: 38.7 mV sigma, doc/notes/sense-offset.md) | schematic |
| `signoff sim signoff/rasp_keeper.toml access --corner ss` | ss, 1.62 V, -40 C | read access 5.64 ns at the pins, no read error | extracted |
| `signoff sim signoff/rasp_keeper.toml macro --corner fs` | fs | 0 bit errors, sense margin 159.8 mV, code 19, interval 21.6 us (the table before the new retention data), 25.7 minutes | extracted |
| `python3 tools/retention.py --jobs 3` | every process, 1.62 and 1.98 V, 105 C | tools/retention.csv: a 1 keeps over 420 mV of margin after 300 us everywhere; a 0 fails first, shortest 31.3 us (sf, 1.98 V, WBL pulsed), longest 99.9 us (fs, 1.62 V) | schematic |

The first cut's runs are in its own history; the figures above replace them.

## xtrtol against trtol = 1

The whole-macro deck carries a d_cosim instance and bridges, so ngspice cuts trtol to 1 for the
whole transient unless `set xtrtol` says otherwise. One tt run of the macro bench was made under
each setting, side by side on the same netlist (schematic array and columns, the detector as it
stood before its resizing, the table of 1036 cycles that the first retention data gave):

| Setting | Bit errors | Sense margin | Run time | CPU |
|---|---|---|---|---|
| trtol = 1 (`.option trtol=1`, what XSPICE forces) | 0 | 154.7 mV | 50.5 minutes | 2,940 s |
| `set xtrtol=4` | 0 | 152.0 mV | 29.6 minutes | |
| `set xtrtol=7` | 0 | 148.1 mV | 24.9 minutes | 1,460 s |

The three ran side by side with other runs on 8 cores. At xtrtol = 7 the worst margin moved by
6.6 mV, more than the 5 mV we allow, and single columns by up to 69 mV, so the deck sets
xtrtol = 4, which kept the worst margin within 2.8 mV. The medians of the 0 margins over the 64
reads were 161.7 and 163.8 mV at 7 and 1.

## CI run on a clean clone

CI_TABLE

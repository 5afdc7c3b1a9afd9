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

`HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of commit 872de7a, on 8 cores, with a
detector study running beside it on 3 cores. It took 47 minutes and ended in SIGNOFF FAIL for
signoff/rasp_keeper.toml, because the whole-macro bench at sf passed its 45-minute limit (the
limit is now 70 minutes, and sf was run again on its own, as the table shows). gc_array and sense_column gave
SIGNOFF PASS. The array and the sense columns are extracted in every run below.

| Bench | Corner | Figures | Time |
|---|---|---|---|
| macro | tt | 0 bit errors, sense margin 119.2 mV, 91 cycles, code 15, interval 485 cycles (9.7 us) | 39 min |
| macro | ss | 72 bit errors: 0s written back as 1s by a refresh (doc/notes/ss-cold-zero-swing.md); 91 cycles, code 20 | 41 min |
| macro | ff | 0 bit errors, sense margin 119.5 mV, 91 cycles, code 15 | 38 min |
| macro | fs | 0 bit errors, sense margin 163.3 mV, 91 cycles, code 19, interval 524 cycles | 36 min |
| macro | sf | stopped by the 45-minute limit; run again alone with `signoff sim signoff/rasp_keeper.toml macro --corner sf`: 256 bit errors, worst margin -549 mV, 91 cycles, code 13 | about 45 min alone |
| coldcal | ff | 0 bit errors, sense margin 118.0 mV, cold code 26, interval 13.74 us, hot code 15 | 38 min |
| access | ss | read access 5.64 ns, no read error | 6 min |
| power | tt | sweep of all 1s 128.0 pJ, idle 0.017 uA | 12 min |
| margin | fs, ff | 172.1 mV then 180.4 mV; 137.7 mV then 151.8 mV; the row never written sensed at 10.58 and 10.40 ns | 2 min each |
| sense_offset | ff, 40 samples | sigma 8.09 mV | 20 s a sample |
| detector | ss, tt, ff at 27 C; tt 40 samples | codes 12, 15, 18; 13 to 17 over the samples | |
| loop, startup | every corner | hold ratio 0.99999 to 1, off ratio 0.017 to 0.033; bias settles in 149.6 to 219.1 ns | under 1 min each |
| fault replica_inputs_swapped | fs, ff | caught by read_margin_leaky_cell | 67 s |

The sum of bench time is about 280 minutes, over the 200 we aimed at, and the whole-macro corners
take 35 to 41 minutes each against 20 planned.

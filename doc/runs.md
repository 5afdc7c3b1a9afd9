# Recorded runs

Runs made while building the first cut, outside CI, each of one bench at one corner on the
schematic. The CI run repeats every row at its corners; its figures are in the README.

| Run | Corner | Figures | Note |
|---|---|---|---|
| `signoff sim signoff/rasp_keeper.toml bitcell --corner sf` | sf, 1.62 V, -40 C | read current of a 1 48.4 uA, of a 0 2.48 uA, ratio 19.5 | doc/bitcell_read.md |
| `signoff sim signoff/rasp_keeper.toml access --corner C` | tt, ss, ff, sf, fs | read access 1.42, 2.29, 1.14, 1.94, 1.84 ns; no read error | doc/memory.md |
| `signoff sim signoff/rasp_keeper.toml loop --corner C` | every corner | hold ratio 1.000, off ratio 0.017 to 0.033, highest holding code 12 to 19 | doc/detector.md |
| `signoff sim signoff/rasp_keeper.toml startup --corner C` | every corner | bias settles to 1% in 150 to 219 ns | doc/detector.md |
| `python3 tools/detector_study.py --jobs 2` | ss, tt, ff, sf, fs at -40, 27, 105 C, both supplies | tools/detector_study.csv | doc/detector.md |
| `python3 tools/retention.py` | every process at 105 C, both supplies | tools/retention.csv; shortest, a 0 at sf and 1.62 V with WBL pulsed, 66.7 us | doc/memory.md |
| `signoff sim signoff/rasp_keeper.toml detector --corner C --samples 0` | tt, ss, ff | code at 27 C 15, 12, 18; interval at 105 C 20.7 us (tt), 21.6 us (ff) | |
| `signoff sim signoff/rasp_keeper.toml power --corner tt` | tt | sweep of all 1s 77.3 pJ; idle 6.0 nA after the ramp, 6.1 nA after a held trial, 7.6 nA after the sweep | the run's control section failed, so the figures were read from the measures it printed; the bench was mended after it |
| `signoff sim signoff/rasp_keeper.toml macro --corner C` | every corner | calibration in 91 cycles; code tt 15, ss 20, ff 15, sf 13, fs 19 | stopped by the 40-minute limit during the memory sequence, five runs side by side on 8 cores with other runs |

## Whole-macro bench time

The whole-macro bench is the longest run in CI, and the plan's budget for it was 20 minutes on one
thread. It is far over that. In the CI run on a clean clone (8 cores, each bench on one thread, all
five corners side by side with the other benches) it took 81 minutes at ff, 82 at fs, 87 at tt, 88
at ss and 93 at sf, and coldcal at ff took 83. The first runs of it, five side by side with
other runs beside them, had stopped at a 40-minute limit with only the calibration done. The cost
is in the memory cycles: a copy of the power deck under trtol = 1 (which XSPICE forces in the
whole-macro deck) was stopped after 12.7 minutes of CPU before the end of its 32 memory cycles, so
a memory cycle costs more than 20 s, against about 10 minutes for all 91 calibration cycles. The
bench's limit is now 110 minutes. The open fix is a smaller ctrl_timing and wl_driver (mem_core
holds 2,002 transistors against a plan of 1,500). Until then the sign-off needs 8 cores to stay
within two hours, because the six whole-macro runs each take a core for about 90 minutes.

## CI run on a clean clone

`HOME=$(mktemp -d) bash .ci/run` in a fresh clone, schematic, every row at its corners:

| Bench | Corner | Figures |
|---|---|---|
| macro | tt | 0 bit errors, sense margin 134.1 mV, 91 cycles, code 15, interval 21.6 us |
| macro | ss | 0 bit errors, sense margin 172.9 mV, 91 cycles, code 20, interval 24.1 us |
| macro | ff | 0 bit errors, sense margin 33.9 mV (the worst 1; every 0 about 160 mV), 91 cycles, code 15, interval 21.6 us |
| macro | sf | 0 bit errors, sense margin 146.3 mV, 91 cycles, code 13, interval 20.7 us |
| macro | fs | 256 bit errors (every stored 1), sense margin -196.5 mV, 91 cycles, code 19, interval 23.6 us |
| coldcal | ff | 0 bit errors; cold code 26 and interval 27.4 us; hot code 15 |
| access | ss | read access 2.29 ns |
| power | tt | sweep 77.3 pJ; idle 6.0 nA after the ramp, 6.1 nA after a held trial, 7.6 nA after the sweep |
| detector | ss, tt, ff at 27 C | codes 12, 15, 18 |
| detector | tt, 40 samples | codes 13 (3 samples), 14 (9), 15 (14), 16 (11), 17 (3) |
| detector | tt at 105 C, ff | interval 20.7 us, 21.6 us |
| loop | tt, ss, ff, sf, fs | hold ratio 1.000 everywhere; off ratio 0.033, 0.030, 0.025, 0.032, 0.017 |
| startup | tt, ss, ff, sf, fs | 172, 208, 150, 219, 179 ns |

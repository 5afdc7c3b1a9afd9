Design review
=============

The plan was reviewed before design work began, by reading and hand calculation, and a second
reading of the plan and the specification added four cases (R1 to R4). Each row gives the failing
case, how serious it is, the fix that went into the design (or why there is none) and the bench or
run that covers it. Where the covering run does not exist yet, the row says so and the item stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - idac5 biased 0.2 V from VDD gives picoamps, so I0 never reaches the flip current and every
       trial holds (code 31 at every corner).
     - serious
     - DAC units biased a few n*UT below threshold by det_follower, 16 LSB near the flip current.
     - loop bench prints I0 at codes 1, 16 and 31 beside the flip current; detector study
       (``tools/detector_study.csv``)
   * - 2
     - One code above the flip only one LSB of excess I0 discharges the loop node, too slowly for
       the 240 ns window, so the code lands high.
     - serious
     - I_LSB x 240 ns at least C_node x dV_decide; the off side is judged two codes above the
       highest holding code; the table allows one code of error.
     - loop bench (rows loop_holds, loop_decays) at every corner
   * - 3
     - A PTAT term from the beta multiplier's resistor follows the resistor corner, so a fast die
       with nominal resistors reads as slow.
     - serious
     - No absolute resistance in the code path; the table takes the resistor corners crossed with
       ss and ff.
     - detector study at ss and ff with nominal resistors
   * - 4
     - DET_EN powered down only the bias. A loop whose last trial held keeps microamps after
       calibration.
     - serious
     - DET_EN low turns off bias, follower and DAC and clamps the loop at zero.
     - power bench: idle current after a held trial and after a supply ramp from 0 V
   * - 5
     - The kit's sf section makes the nfet fast and the pfet slow (fs the reverse), so the first
       corners never ran the weak-0 case.
     - serious
     - Corners sf at 1.62 V, -40 C and fs at 1.62 V, 105 C.
     - macro bench (row bit_errors) at sf and fs; fs loses every stored 1 after one hold
       (``signoff/pending``, ``doc/notes/fast_pfet_ones.md``)
   * - 6
     - At sf cold a stored 0 reads only 2 to 4 times slower than a 1, so a fixed SAE delay reads
       a 0 as 1.
     - serious
     - SAE timed by a replica column that reads as a fresh 1; VREF about 200 mV below VDD.
     - bitcell read bench at sf, 1.62 V, -40 C (``doc/bitcell_read.md``); access and macro benches
   * - 7
     - The first trial ran before I0 settled.
     - moderate
     - DET_EN raised by reset; bias within 1% in 240 ns.
     - startup bench (row bias_startup); the macro bench's calibration after a one-cycle reset
   * - 8
     - The synchroniser's two cycles were missing from the count (102 cycles).
     - moderate
     - The next code is applied at kick release; 15-cycle trials; 91 cycles in all.
     - macro bench (row calibration_cycles); detector bench prints cal_cycles
   * - 9
     - A safety factor of 2 does not cover the leakiest of 256 cells.
     - moderate
     - Write device of at least 0.3 um2; table divides by exp(4.5 sigma / (n kT/q)).
     - later: retention run at fs and ff, 105 C, with the write device shifted by -4.5 sigma
   * - 10
     - A stored 0 rises through the storage node's junction and can fail first.
     - moderate
     - Retention ends at the earlier of the 1 and the 0 losing 50 mV of margin.
     - retention runs with both data values (``tools/retention.csv``)
   * - 11
     - RWL held low for the whole read half-cycle costs about 180 pJ a sweep.
     - moderate
     - RWL_EN ends when SAE fires.
     - power bench (row refresh_energy)
   * - 12
     - The whole-macro bench is near 25 minutes a corner.
     - moderate
     - Target 20 minutes with ``minutes`` set; planted circuit faults aim at short benches.
     - timed runs of the macro bench (``doc/runs.md``): 81 to 93 minutes a corner, far over the plan
   * - R1
     - Writing 1s to one word every cycle holds WBL at VDD for half the time, and the write devices
       of the other rows then charge their stored 0s at full leakage.
     - serious
     - WBL is driven only for a short self-timed pulse and returns to 0 V; the table's retention
       includes a 0 held while its WBL is pulsed every cycle.
     - retention run with WBL pulsed; a macro hold with another word written continuously is not
       built yet (pending)
   * - R2
     - The table covers only corner dies, so a die between tt and ff can read tt's code and get
       too long an interval.
     - serious
     - The generator interpolates code and log retention between neighbouring corners and takes
       every interpolated die within one code.
     - generator tests with dies between tt and ff (``tests/test_make_table.py``)
   * - R3
     - CLK parked low after a write keeps WWL on and WBL at VDD for the whole hold.
     - serious
     - WWL_EN and the WBL pulse are self-timed from the rising edge and end whatever CLK does.
     - macro bench: the host parks CLK low directly after writing the last word, which holds 1s;
       no 0 was lost at any corner in the CI run
   * - R4
     - The table's 105 C retention is not tied to the low supply, where a 1 lasts 3 to 4 times
       less.
     - serious
     - The table takes the shortest retention over 1.62 and 1.98 V.
     - retention runs at both supplies; a coldcal run at ff, 105 C, 1.62 V is not built yet (pending)

Review of the first landing
---------------------------

The first complete schematic was reviewed by reading its netlists, decks, scripts, data and run
records (L1 to L10), and the revised plan was read once more (V1 to V5).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - A stored 1 is read only while its write boost lasts. The replica cells had SN tied to VDD
       and fired SAE through an inverter long before a real 1, coupled down by RWL, had swung
       past VREF. At fs every 1 was lost after one hold.
     - serious
     - One replica cell a row on that row's wordlines, written to 1 with its row; SAE from a
       comparator of RBL_REP against a trip level at VDD - 150 mV, set by a resistor divider from
       VREF (``circuits/replica_sense.sp``), and at the falling CLK edge at the latest. A first
       version tripped at VREF with 1.6 columns of load on the replica bitline, and at ss and sf
       cold its late SAE let refreshes write 0s back as 1s (``doc/notes/ss-cold-zero-swing.md``).
     - margin bench (row read_margin_leaky_cell) at fs and ff; read_swing bench (row
       cold_zero_margin, met once RWL pulls down to a 4.3 kOhm read source,
       ``doc/notes/read-source-resistor.md``) at ss and sf; macro bench (rows bit_errors, sense_margin)
       at every corner
   * - L2
     - The table rested on a 1-retention from a DC map of a forced storage node.
     - serious
     - Retention of a 1 and of a 0 from transient reads of mem_core after holds, with floating
       storage nodes, the real RWL edge and the replica's SAE (``tools/retention.py``).
     - ``tools/retention.csv``; ``tests/test_make_table.py`` checks that an fs die whose 1 fails
       first never gets more than its own retention over the safety factor
   * - L3
     - Mismatch samples overwrote one another in the table, and its window of one code covered
       neither the search error nor the flip sigma.
     - serious
     - Each sample is a die; the window is the measured search error plus three sigma of the flip,
       both taken from data (``tools/search_error.csv``, the study's samples).
     - ``tests/test_make_table.py``: two differing samples of one process, the window in both
       directions, the worst picked in either order
   * - L4
     - The detector's 40 samples read 13 to 17 against a spread of 1 LSB.
     - serious
     - Matched area on the groups that set the flip point, from a sensitivity run
       (``doc/detector.md``). All 40 samples now read 16.
     - detector bench, 40 samples (rows detector_mismatch_high and _low)
   * - L5
     - A code rising with temperature would break the cold-calibration argument.
     - moderate
     - The code must fall as the die warms, at every process.
     - ``tests/test_detector_study.py`` on the study's CSV. The code never rises; the stricter
       test on the flip point fails at sf between 60 and 105 C and stays in as a listed miss
       (``doc/notes/detector-sf-hot-rise.md``)
   * - L6
     - What the code measures was not stated.
     - moderate
     - ``doc/detector.md`` states it, with a run whose every pfet threshold is shifted alike.
     - the recorded run in ``doc/detector.md``
   * - L7
     - The sense margin left out the latch offset, and coldcal printed no margin.
     - moderate
     - A 40-sample offset run of one sense column at ff; the retention limit and the read-margin
       row take 50 mV plus the mean offset plus three sigma; coldcal prints its margin. The first
       column's sigma was 38.7 mV, and the latch was resized (``doc/notes/sense-offset.md``).
     - sense_offset bench, 40 samples (row sense_offset_sigma); coldcal at ff
   * - L8
     - Benches passed silently or measured short: access timed mem_core's pins, loop kept an old
       measure, no bench ramped VDD with DET_EN high, the long lines had no wire load.
     - moderate
     - access times the macro's own pins and prints only when every measure exists and every
       read was right; loop fails a failed measure; startup adds a supply ramp; SAE, PRE_N, the
       WBL enables and the latch nodes carry estimated wire loads.
     - the benches themselves
   * - L9
     - The whole-macro bench took 81 to 93 minutes a corner because XSPICE forces trtol to 1.
     - serious
     - ``set xtrtol=4`` in the whole-macro deck, with the latch nodes given wire capacitance,
       checked against a trtol = 1 run; the periphery trimmed to 1,761 transistors in mem_core;
       the detector bench given a largest step of 0.9 ns. Bypass and the trapezoidal rule moved
       single column margins too far and were rejected. At xtrtol 3 and 4 the command flops then
       flipped in the simulator, so the deck runs at ``set xtrtol=2``
       (``doc/notes/command-flop-flips.md``) and the bench takes 37.5 to 48 minutes a corner over three CI runs, most
       of it in device evaluation (``doc/notes/macro-run-profile.md``). It stands in
       ``signoff/pending``.
     - ``doc/runs.md``: the two tt runs side by side, and each bench's time in the CI run
   * - L10
     - The pending list lacked several open cases.
     - moderate
     - Every open case is named.
     - ``signoff/pending``
   * - V1
     - A replica written on every access is fresher than the data it times; a read of a word
       never written never fires SAE.
     - serious
     - The replica cell of each row is written only with its row; SAE at the falling CLK edge at
       the latest, and RWL_EN ends with SAE.
     - margin bench: two reads back to back after the longest interval, and a read of a row
       never written whose replica starts at 0 V
   * - V2
     - The table sampled three temperatures, so a die calibrated between them could read an
       uncovered code.
     - serious
     - Each die enters over its whole code span; the study adds -10 and 60 C.
     - ``tests/test_make_table.py``: the table built without -10 and 60 C holds at those points
   * - V3
     - The mismatch arithmetic of the detector did not close.
     - serious
     - LSB near 0.7 corner step, total sigma at most 0.2 LSB, area apportioned by sensitivity.
     - detector bench, 40 samples; ``doc/detector.md``
   * - V4
     - Six whole-macro runs at 30 minutes (now about 50) do not fit CI on 2 cores.
     - serious
     - The whole-macro bench near 20 minutes a corner (not reached, see L9); crossings are make
       targets (``make crossings``, ``signoff/crossings.toml``); the replica fault aims at the
       short margin bench.
     - each bench's time in ``doc/runs.md``
   * - V5
     - Checks that met the words only: a table test built by the same rule, a read after a few
       microseconds, a replica column left schematic.
     - serious
     - Table tested at temperatures it was not made from; the margin case holds the longest
       interval with the write devices at 4.5 sigma; the replica column is part of the drawn
       array.
     - ``tests/test_make_table.py``; margin bench; the gc_array configuration

Findings after the extracted periphery
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - Refresh sweep 112 to 121 pJ against 100 once kit cells carry their layouts' junctions and wiring.
     - serious
     - Q held between reads; smaller StrongARM and precharge pfets; QB to the write drivers; SAE and
       PRE_N wire counted once.
     - power bench, four patterns
   * - K2
     - Read access of sixteen 1s at ss 6.30 ns against 6 ns with extracted kit cells.
     - serious
     - Stronger GO_READ flop, RWL_EN gate, read predecoders and clock gate; Q driven by a read latch.
     - access bench, last Q pin
   * - K3
     - Documents called the kit cells schematic with junctions, and named no Q load.
     - minor
     - Kit cells stated as extracted from the kit's layouts; each Q pin drives one kit gate and 10 fF.
     - README, datasheet
   * - K4
     - In a read after a refresh, Q shows the refreshed word's differing bits from 1.09 ns until SAE.
     - minor
     - None in the circuit; the datasheet gives a Q hold of 1.09 ns and Q undefined until access.
     - design runs of an access bench copy; no CI row

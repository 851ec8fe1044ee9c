Crossings of the corners
========================

The macro is signed off at the five corners of the specification's limits. Each
of them pairs a MOS corner with one supply, one temperature and one corner of
the passives, so some pairings inside the specification's ranges are never
simulated by CI. Before the corners count as closed, the shortest bench of each
block is run once at those crossings.

The crossings live in ``crossings/kumiko.toml``. It includes
``signoff/kumiko.toml`` and adds one ``[[corner]]`` for each crossing, so every
bench and row of the macro is available there. CI never reads this folder.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD (V)
     - Temperature (C)
     - res, cap
   * - ``ss_hot``
     - ss
     - 1.08
     - 85
     - wcs
   * - ``ff_hot_low``
     - ff
     - 1.08
     - 85
     - bcs
   * - ``ff_cold``
     - ff
     - 1.32
     - -20
     - bcs
   * - ``sf_hot``
     - sf
     - 1.08
     - 85
     - typical
   * - ``fs_cold``
     - fs
     - 1.08
     - -20
     - typical
   * - ``tt_low``
     - tt
     - 1.08
     - 27
     - typical
   * - ``tt_high``
     - tt
     - 1.32
     - 27
     - typical
   * - ``ss_cold_fast_rc``
     - ss
     - 1.08
     - -20
     - bcs
   * - ``ff_hot_slow_rc``
     - ff
     - 1.32
     - 85
     - wcs

Running the crossings
---------------------

Run the whole pass from the project's root::

   make crossings

It builds the views, empties ``build/crossings``, and runs each bench below with
``signoff sim crossings/kumiko.toml BENCH --corner CROSSING``, two runs at a
time with one ngspice thread each. Each run leaves its printed output in
``build/crossings/BENCH-CROSSING.log`` and its run folders in
``build/crossings/BENCH-CROSSING/``. ``crossings/table.py`` then collects every
log into ``build/crossings/table.rst``, with the commit of the pass in its
caption, and lists each failed run and missed row on the terminal. The target
fails if any run failed or missed a row. The first pass below, 46 of the 73
runs, took about 70 minutes on a shared machine.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Crossings
   * - Bitcell
     - ``snm``, ``wm``, 50 mismatch samples each
     - all
   * - Sense amplifier
     - ``offset``, 50 mismatch samples
     - all
   * - Precharge, write driver, column
     - ``write``
     - all
   * - Control, decoder, delay chain, word line driver
     - ``access``
     - all
   * - Sequencer and header
     - ``wake``
     - all
   * - Word line rail
     - ``rail``, once ``signoff/kumiko.toml`` has it
     - all
   * - Whole macro asleep
     - ``leak``
     - the four crossings at 85 C

To rerun part of a pass, name the runs. Logs that already exist are kept, so
delete a log to run it again::

   make crossings-runs RUNS="offset-ss_hot write-tt_low"

Review runs
-----------

The review runs vary a macro bench rather than its corner. ``make review`` runs
them alone, and ``make crossings`` runs them with the rest.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - What it checks
   * - ``leak_trim0``, ``leak_trim1``, ``leak_trim3``
     - ff_hot
     - power-down current at the trim codes that CI does not run (CI runs
       code 2)
   * - ``wake_early``
     - tt, ss_cold
     - wake-up with PD released 0.3 ns before clock edge 2, where the
       ``wake`` bench releases it 0.5 ns after
   * - ``power``
     - ss_cold
     - active power at the slow corner, where CI runs it at tt alone
   * - ``wake_slow_rail``, beside ``wake``
     - tt, ss_cold
     - the wake bench's rail error with the rail's settling constant about
       tripled (two more of the rail's 2 pF decaps on VWLR), which must move
       the figure

``crossings/variants.py`` writes their decks (``crossings/*.sp``) and stimulus
(``crossings/stim/*.inc``) from ``benches/leak.sp``, ``benches/wake.sp`` and the
recipes of ``benches/stimulus.py``, changing only the trim sources or the PD
source. The decks include the same levels as the benches that they vary, except
``wake_slow_rail``, which includes ``crossings/kumiko_sram_slow_rail.spice``, the
macro's top level written by the same script with the two extra decaps, in
place of ``spice/kumiko_sram.spice``.

The slow-rail run was made on commit 7891cb9 with a clean tree, with ``make
crossings-runs RUNS="wake-tt wake-ss_cold wake_slow_rail-tt
wake_slow_rail-ss_cold"`` (four runs at a time, "4 runs, 0 with a failure or a
missed row"). It has no row of its own; its figures are set beside the wake
bench's at the same corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``rail_error_mv``, wake
     - ``rail_error_mv``, wake_slow_rail
     - ``t_wake_ns``, wake / wake_slow_rail
   * - tt
     - 0.051
     - 0.515
     - 41.299 / 41.293
   * - ss_cold
     - 0.178
     - 1.011
     - 42.446 / 42.436

The figure grows ten times at tt and six times at ss_cold, so the bench sees a
rail that has not settled by the launching edge, and the first read is still
correct in both runs. The wake boost leaves so much margin that a rail three
times as slow stays about 9 mV inside the 10 mV limit.

Second pass
-----------

The whole pass of 73 runs was repeated on commit 0652802, which holds the
repaired read and write paths, the rail's wake boost and the drawn slice, with
``make crossings-runs`` and four runs at a time (``build/crossings/commit.txt``
reads 0652802 with a clean tree). It ended with "73 runs, 0 with a failure or
a missed row", so every row of every bench holds at every crossing. The whole
table is ``build/crossings/table.rst``. The worst figures of each bench:

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst figure and crossing
     - Limit
   * - ``snm``
     - lowest sample 208.5 mV, sigma 13.7 mV, at ff_hot_low
     - mean minus 4 sigma at least 50 mV
   * - ``wm``
     - lowest sample 241.8 mV, sigma 19.8 mV, at sf_hot
     - mean minus 4 sigma at least 150 mV
   * - ``offset``
     - sigma 11.1 mV at fs_cold and ss_cold_fast_rc, largest sample -30.4 mV
     - sigma at most 15 mV
   * - ``rail``
     - worst sample 5.41 mV at fs_cold
     - every sample at most 10 mV in this pass (7 mV since, which it meets)
   * - ``write``
     - zero bitline 5.74 mV at ff_hot_low, word line fall to precharge
       252.5 ps at ff_cold, no write error
     - at most 100 mV, at least 0 ps
   * - ``access``
     - 2.854 ns and 168.9 mV at ss_cold_fast_rc, low bitline 821 mV at
       ff_hot_low
     - at most 4 ns, at least 100 mV
   * - ``wake``
     - 42.45 ns at ss_cold_fast_rc, rail error 4.09 mV at fs_cold
     - at most 50 ns, at most 10 mV
   * - ``leak``
     - 3.473 uA at ff_hot_slow_rc
     - at most 4 uA
   * - review runs
     - ``leak`` at codes 0, 1 and 3 at ff_hot, ``wake_early`` at tt and
       ss_cold and ``power`` at ss_cold, all met
     - as their rows

The rail's start-up is worst at fs_cold (fast pMOS divider and slow nMOS bleed
at 1.08 V and -20 C), a crossing that CI does not run, and it still keeps more
than 4 mV of the 10 mV limit. The pass ran beside a whole CI run, so its time
says nothing about the benches.

First pass
----------

The first pass is kept for the record. Its macro figures come from the design
before the repairs.

The first pass ran the bitcell, sense amplifier and write benches at every
crossing, and ``access`` and ``wake`` at the two crossings that looked worst,
ss_hot and ff_hot_low. Its figures come from commit fa2de7c with uncommitted
changes. The working tree then held repairs in progress to the control, the
decoder, the delay chain, the rail and the access bench, so the macro figures
will change. The whole pass is to be run again once those repairs are in.

Bitcell, sense amplifier and write path, 50 mismatch samples for SNM, write
margin and offset. SNM is at trim code 2 with the rail, and the goals are a
mean minus 4 sigma of at least 50 mV for SNM and 150 mV for write margin. The
offset column gives the absolute mean plus 6 sigma, against which the
sense-enable timing is sized. The latch time is the worst of the 50 samples
from SAE at half supply to the falling output at half supply, with 100 mV at
the input.

.. list-table::
   :header-rows: 1

   * - Crossing
     - SNM mean, sigma, mean - 4 sigma (mV)
     - Write margin mean, sigma, mean - 4 sigma (mV)
     - Offset mean, sigma, abs(mean) + 6 sigma (mV)
     - Latch time (ps)
     - Write errors, zero bitline (mV)
   * - ss_hot
     - 273.4, 14.3, 216.4
     - 313.3, 19.3, 235.9
     - -2.70, 11.00, 68.7
     - 102.4
     - 0, 2.7
   * - ff_hot_low
     - 235.1, 13.7, 180.3
     - 348.9, 19.7, 270.2
     - -2.44, 10.20, 63.6
     - 59.8
     - 0, 14.2
   * - ff_cold
     - 313.0, 13.8, 257.6
     - 438.2, 19.8, 359.0
     - -2.37, 10.10, 63.0
     - 40.0
     - 0, 14.9
   * - sf_hot
     - 273.5, 14.1, 217.3
     - 280.7, 19.8, 201.4
     - -2.56, 10.58, 66.0
     - 82.1
     - 0, 9.2
   * - fs_cold
     - 278.8, 14.1, 222.4
     - 354.6, 19.2, 277.9
     - -2.70, 11.07, 69.1
     - 82.4
     - 0, 2.9
   * - tt_low
     - 276.8, 14.2, 220.1
     - 319.3, 19.3, 242.0
     - -2.64, 10.88, 67.9
     - 82.3
     - 0, 5.8
   * - tt_high
     - 316.1, 14.0, 260.2
     - 436.1, 19.6, 357.6
     - -2.43, 10.29, 64.2
     - 49.8
     - 0, 16.0
   * - ss_cold_fast_rc
     - 306.5, 14.5, 248.3
     - 286.0, 19.5, 208.0
     - -2.75, 11.13, 69.5
     - 109.4
     - 0, 0.8
   * - ff_hot_slow_rc
     - 263.7, 13.7, 209.1
     - 464.9, 20.4, 383.4
     - -2.32, 9.95, 62.0
     - 39.1
     - 0, 12.3

Every bitcell, offset and write row holds at every crossing. The lowest SNM
margin is at ff_hot_low (180.3 mV), the lowest write margin at sf_hot
(201.4 mV) and the largest offset bound at ss_cold_fast_rc (69.5 mV, as at
ss_cold, since the sense amplifier uses no resistor or capacitor of the kit).

Macro benches at the two worst-looking crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figures
     - Rows
   * - ss_hot
     - ``access``
     - t_access_ns 12.674, dv_se_mv 202.77, vbl_low_mv 870.86,
       rail_droop_mv 24.025
     - ``read_access`` missed (at most 4 ns), ``bitline_dv`` met
   * - ff_hot_low
     - ``access``
     - t_access_ns 11.743, dv_se_mv 304.24, vbl_low_mv 811.31,
       rail_droop_mv 15.17
     - ``read_access`` missed (at most 4 ns), ``bitline_dv`` met
   * - ss_hot
     - ``wake``
     - t_wake_ns 42.398, rail_error_mv 1.2664, wl_wake_max_mv 6.2026
     - ``wake_up`` and ``wl_rail_startup`` met
   * - ff_hot_low
     - ``wake``
     - t_wake_ns 41.337, rail_error_mv 0.0267, wl_wake_max_mv 6.6035
     - ``wake_up`` met, ``wl_rail_startup`` not judged

Both ``read_access`` misses come from the measurement, not the read. The
access bench of that working tree takes the first crossing of each Q bit after
the first read's edge, and half of the bits already hold the first word's
value, so they first cross in the second read, one cycle later. The slowest
bit of every later read took 2.75 to 2.80 ns at ss_hot and 1.78 to 1.81 ns at
ff_hot_low, inside the 4 ns limit. ``wl_rail_startup`` at ff_hot_low was not judged because signoff
reads 0.0267 mV against a 10 mV limit as a figure printed without its unit's
prefix. The rail was settled, and the ``wake`` bench needs
``as_printed = ["rail_error_mv"]`` for such a case to be judged.

Review runs of the first pass:

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figures
     - Rows
   * - ``leak_trim0``
     - ff_hot
     - i_pd_ua 3.4662, vddp_sleep_mv 111.81
     - ``pd_leakage_trim0`` met (at most 4 uA)
   * - ``leak_trim1``
     - ff_hot
     - i_pd_ua 3.4711, vddp_sleep_mv 111.81
     - ``pd_leakage_trim1`` met
   * - ``leak_trim3``
     - ff_hot
     - i_pd_ua 3.4884, vddp_sleep_mv 103.86
     - ``pd_leakage_trim3`` met
   * - ``wake_early``
     - tt
     - t_wake_ns 42.098, rail_error_mv 0.166, wl_wake_max_mv 5.905
     - ``wake_up_early`` and ``wl_rail_startup_early`` met
   * - ``wake_early``
     - ss_cold
     - t_wake_ns 43.222, rail_error_mv 0.132, wl_wake_max_mv 6.203
     - ``wake_up_early`` and ``wl_rail_startup_early`` met
   * - ``power``
     - ss_cold
     - p_active_mw 0.26421, vddp_min_mv 1049.9
     - ``active_power`` met (at most 0.4 mW)

The rail schematic changed in the working tree while the review runs went on,
so ``leak_trim3``, ``wake_early`` and ``power`` simulated one more subcircuit
than ``leak_trim0`` and ``leak_trim1``. The leakage at codes 0, 1 and 3 stays
within 0.03 uA of itself and 0.5 uA under the limit.

Not yet run: ``access`` and ``wake`` at the other seven crossings, ``leak`` at
the four hot crossings and the ``rail`` bench, which joined
``signoff/kumiko.toml`` during this pass.

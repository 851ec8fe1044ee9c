Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
with only the requirements and the plan in hand. A second reading of the plan
and the specification added the cases C1 to C4. The table keeps each case that
held, how it was fixed, and the run that now covers it. A run marked pending
stands in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A write driver with DIN alone can pull only one bitline, so one of the
       two data values is never written and half the checkerboard stays
       unwritten.
     - high
     - The write driver takes DIN and DINB, and DINB comes from the data
       register's inverted output.
     - ``write`` at every corner, writing 0 and then 1 into one cell of a
       column (``cell_write``, ``write_bitline``), and ``pattern`` at every
       corner.
   * - R2
     - With one switch a trim leg, the TRIM1 leg kept bleeding through the
       always-on divider in power-down, about 25 uA at tt.
     - high
     - Every bleed leg has a RAIL_EN switch in series.
     - ``leak`` at ff_hot at code 2 (``pd_leakage``). The runs at codes 0, 1
       and 3 are pending.
   * - R3
     - The sequencer's flip-flops on VDD, clocked at 100 MHz through
       power-down, draw more than the whole leakage limit.
     - high
     - The sequencer's clock passes an OR-type gate held high in SLEEP while
       PD is high. It closes only while CLK is high.
     - ``leak`` at ff_hot with CLK running. The wake run with PD released
       just before an edge is pending.
   * - R4
     - Powering the rail select at E1, while VDDP and every decoder output are
       still near 0 V, turns on all 16 word line drivers against their clamps.
     - high
     - WLS_EN turns the rail select on only at E3, after VDDP has been up for
       20 ns with the periphery in reset.
     - ``wake`` from VDDP and every periphery node at 0 V, printing the
       highest word line before E3 (``wl_wake_max_mv``, 11.6 mV at worst, at
       sf_cold, in the CI run of commit 907b50c).
   * - R5
     - Word line to SAE of a whole clock phase takes the low bitline far out
       of saturation, and a model built only from block runs compares I t/C
       with itself.
     - high
     - Word line to SAE of about 0.2 ns, for about 200 mV at the weakest
       corner. The model integrates C dV/dt = I_cell(V_BL) and simulates its
       own transistor read.
     - ``access`` at every corner printing ``dv_se_mv`` and ``vbl_low_mv``.
       In the CI run of commit 907b50c the split is 441 to 662 mV rather than
       about 200 mV, and the low bitline is 552 mV at fs_hot, under 0.6 V
       (the design notes). The model
       and its planted fault are pending.
   * - R6
     - The pattern bench could run past the 30 minutes that a run is allowed
       and fail with no fault in the circuit.
     - high
     - The pattern bench is timed at ss_cold, its ``minutes`` is set at twice
       that time, it uses KLU and saves only Q. Circuit faults aim at short
       benches.
     - ``signoff sim`` of ``pattern`` at ss_cold (1480 s on a loaded machine,
       so ``minutes = 50``) and at fs_hot (1479 s), and the whole CI run whose
       time the README records.
   * - R7
     - A rail error taken when the first read raises its word line includes
       the read's own droop of 16 to 20 mV.
     - medium
     - VWLR is sampled at the clock edge that launches the first read, against
       the same point of a read ten cycles later.
     - ``wake`` at every corner (``rail_error_mv``). The run with three times
       the settling constant is pending.
   * - R8
     - The precharge after a write recharges 16 bitlines through a 64 um
       header, 90 to 170 mV of VDDP droop.
     - medium
     - Main header segments of 50 um each and a slowed PCHB falling edge.
     - ``power`` at tt printing ``vddp_min_mv``. The run at ss_cold is
       pending.
   * - C1
     - PD falling while CLK is low opens the clock gate mid-phase, so the
       sequencer can see a runt edge or a false edge and release the clamps
       while VDDP is low.
     - high
     - The hold term of the OR gate passes a latch that is transparent only
       while CLK is high, so it can't move while CLK is low. A PD change in
       the low phase is then safe and costs one cycle of wake-up, and the
       datasheet asks for PD to change only while CLK is high.
     - Pending: the sequencer's Icarus bench and the clock-gating check of its
       flow.
   * - C2
     - A decoder that ignores its upper address bits passes a pattern that
       writes every word before reading any, because aliased words then hold
       the same value.
     - high
     - The pattern writes the checkerboard to every word, then reads each word
       and writes its inverse, then reads every word. An aliased word then
       reads the inverse of a neighbour.
     - ``pattern`` and ``pattern_tt``.
   * - C3
     - No transistor bench enters power-down, so a write lost on entry (a
       PRST_N pulse as the state changes) would pass the wake row.
     - high
     - Every sequencer output is taken from its own flip-flop, through one
       inverter at most, and a bench writes a word at the same edge as PD.
     - ``pdentry`` at every corner (``pd_entry_write``).
   * - C4
     - Taking the smaller lobe in each sample folds the SNM distribution and
       makes its mean minus 4 sigma optimistic.
     - high
     - ``snm_mv`` is the Q-high lobe in every sample. The smaller lobe is
       printed beside it as ``snm_small_mv``.
     - ``snm`` at every corner and the ``read_snm_m4s_mv`` goal.

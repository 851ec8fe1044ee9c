Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
with only the requirements and the plan in hand. A second reading of the plan
and the specification added the cases C1 to C4. The first whole circuit was
then reviewed before the slice was drawn (R9 to R15), and the plan of its
repairs once more (R16 to R19). A review of the built specification and of the
plan for the whole macro added R20 to R33. The table keeps each case that held, how it was
fixed, and the run that now covers it. A run marked pending stands in
``signoff/pending`` until it exists. Figures named "CI run" come from the
sign-off run that the README names.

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
     - ``leak`` at ff_hot at code 2 (``pd_leakage``), and at codes 0, 1 and 3
       in the first crossings pass (3.466 to 3.488 uA, the crossings page).
   * - R3
     - The sequencer's flip-flops on VDD, clocked at 100 MHz through
       power-down, draw more than the whole leakage limit.
     - high
     - The sequencer's clock passes an OR-type gate held high in SLEEP while
       PD is high. It closes only while CLK is high.
     - ``leak`` at ff_hot with CLK running, ``wake_early`` (PD released just
       before an edge) at tt and ss_cold in the first crossings pass, and
       ``seq_tb`` at logic level.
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
       (the design notes). ``model`` at every corner (``model_agreement``)
       against its own transistor read of the column, and the planted fault
       ``model_cell_capacitance`` (the bitline capacitance divided among its 16
       cells), which must fail ``model_agreement_tt``.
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
     - ``wake`` at every corner (``rail_error_mv``), and the review run
       ``wake_slow_rail`` (the rail's decap tripled) beside ``wake`` at tt
       and ss_cold on commit 7891cb9: 0.051 to 0.515 mV and 0.178 to
       1.011 mV (the crossings page).
   * - R8
     - The precharge after a write recharges 16 bitlines through a 64 um
       header, 90 to 170 mV of VDDP droop.
     - medium
     - Main header segments of 50 um each. The plan's slowed PCHB falling
       edge was not built: PCHB falls in 79 to 138 ps from a ``buf_4``, and
       the droop meets its budget without it (the design notes).
     - ``power`` at tt printing ``vddp_min_mv``, the same bench at ss_cold in
       the first crossings pass (1049.9 mV), and ``header`` at every corner
       (``header_droop``, the precharge of 16 bitlines from 0 V after a
       write).
   * - C1
     - PD falling while CLK is low opens the clock gate mid-phase, so the
       sequencer can see a runt edge or a false edge and release the clamps
       while VDDP is low.
     - high
     - The hold term of the OR gate passes a latch that is transparent only
       while CLK is high, so it can't move while CLK is low. A PD change in
       the low phase is then safe and costs one cycle of wake-up, and the
       datasheet says so.
     - ``seq_tb`` (``seq_bench``): PD rising and falling in both clock phases,
       with every edge of the gated clock checked against CLK, on the RTL and
       on the synthesised netlist. ``seq_flow`` times the clock-gating setup
       and hold checks at the OR gate (``seq_gate_setup``, ``seq_gate_hold``)
       with PD allowed to change from the falling edge.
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
   * - R9
     - SAE fired 0.59 ns after the word line at ss_cold, at 441 to 662 mV of
       split, and the word line stayed up 0.25 to 0.40 ns after SAE, so every
       read took the low bitline to 20 to 270 mV.
     - high
     - SAE is formed from a copy of the decoder gate and word line driver
       with half a row of load, and cuts the read's word line at the decoder
       (WLCUT_N into every final ``nand4``), one gate and a driver after SAE.
     - ``access`` at every corner (``bitline_dv``, ``vbl_low_mv``) and the
       ``offset`` bench, 50 samples at each corner (``sense_offset_sigma``,
       ``sense_offset_mean``, ``sense_resolve``). The worst offset mean plus
       6 sigma is 69.5 mV, at ss_cold.
   * - R10
     - Read access was 3.587 ns at ss_cold, 0.67 ns of it from SAE to the read
       strobe, with no wire load on the control nets.
     - high
     - The read strobe is a ``nand2_2`` and an ``inv_4`` on SAE, and ckr,
       WLEN, the predecode lines, RDS, DIN and DINB, WLCUT_N, PCHB, SAE and WDE
       carry estimated wire.
     - ``access`` at every corner on the extracted slice (``read_access``).
   * - R11
     - Precharge turned on before WDE and the word line fell at the end of a
       write, so the write driver fought the precharge and the word line was
       kicked to 1.256 V at tt.
     - high
     - WDE is held by the copy word line and precharge by WDE, so a write ends
       word line, WDE, precharge.
     - ``write`` at every corner, driven through the control's own gates
       (``write_end_order``, ``write_word_line_peak``).
   * - R12
     - Active power was 0.3901 mW at tt against 0.4 mW, before the slice's
       capacitance.
     - high
     - R9 and R11, then a kit clock gate on the 16 data registers that only a
       write opens, and the sequencer's clock held in ACTIVE while PD is low.
     - ``power`` at tt on the extracted slice (``active_power``).
   * - R13
     - The rail was 9.83 mV from its settled level at the launching edge at
       ss_cold against 10 mV, and about one mismatch sigma from failing.
     - high
     - A copy of the divider five times as strong runs from E1 to about 6 ns
       after WLS_EN, so the static bleed does not grow.
     - ``rail``, 50 samples at each corner, every sample at most 7 mV
       (``rail_startup_tt`` and the rows of the other corners), and ``wake``
       at every corner (``wl_rail_startup``).
   * - R14
     - The access bench seeded its split with a passing 1e6 and kept the last
       crossing time from bit to bit.
     - medium
     - Every figure of the access and write benches is seeded with a value
       that fails its row, and each crossing time is seeded per bit.
     - Reading of the benches, and one ``signoff sim`` of ``access`` at tt on
       commit 6441071 from a scratch copy of the deck with SAE's node renamed:
       ngspice stopped at the ``t_sae`` measure and the row got no value.
   * - R15
     - Documents named the wrong tightest margin and figures without runs,
       and a test claimed known answers for regression values.
     - low
     - The README and these notes name each figure's run.
     - Reading. The SNM test cases still come from a deck that is not
       committed, as before.
   * - R16
     - A model that integrates the cell current at a fixed word line level
       misses the transistors by 57 to 128% at ss_cold.
     - high
     - The model takes V_WL(t) from a block run and I_cell(V_BL, V_WL).
     - ``model`` at every corner, printing the split's error at SAE
       (``dv_error_pct``) and at 0.1, 0.2 and 0.3 ns after the word line's 50%
       point. In ``signoff sim`` runs of commit 24d91e3 the error at SAE is
       4.46% at tt and 4.22% at ss_cold.
   * - R17
     - A column bench with a chain that ends at the copy word line, and with
       7 fF on SAE, fires SAE far earlier than the macro.
     - high
     - The chain ends at SAE, and the column bench carries all 16 slices, so
       SAE sees 16 sense amplifiers, the strobe gate and the word line cut.
     - ``column`` on the extracted slice (``column_bitline_dv``) against
       ``access`` at the same corner: 178.0 against 171.2 mV at ss_cold in
       the CI run of commit 78ffe4b.
   * - R18
     - A read draws about 25 fC from VWLR, which the divider does not return
       within a cycle, so a run of reads rides a lower rail.
     - medium
     - The split and the access time are judged over eight back-to-back reads
       after an idle cycle. They hold, so the switched capacitor is not built.
     - ``access`` at every corner, which also prints ``rail_droop_mv``.
   * - R19
     - ``signoff sim --at`` can't reach the passives' corners.
     - low
     - ``crossings/kumiko.toml`` includes the sign-off configuration and adds
       the crossings, and ``make crossings`` runs it outside CI.
     - ``doc/crossings.rst``: the second pass, 73 runs on commit 0652802,
       with no failure and no missed row.
   * - R20
     - PD released just after a falling edge waits for the clock-gate latch, so
       E1 came up to 15 ns after the release, and the wake bench released PD
       just after a rising edge, which is not the worst phase.
     - high
     - The latch stays, and the wake bench releases PD 0.5 ns after a falling
       edge at every corner. The second wake state is gone: the rail select and
       READY turn on at E2, and the first access is taken at E3, one cycle
       earlier than before.
     - ``wake`` at every corner (``wake_up``, ``wl_rail_startup``); ``seq_tb``;
       the inrush of the whole header at E2 in ``header`` (``header_inrush``).
   * - R21
     - ``word_line_rise`` stood as out of reach while every attempt kept the
       ``sg13g2_nand4_1`` final gate driving the driver's gate.
     - high
     - An ``inv_2`` and ``inv_4`` after each final gate and after its copy in
       the sense-enable chain, a 6 um driver, a 16 um read select switch; the
       fourth attempt record.
     - ``wlrise`` at ss_cold (``word_line_rise``); ``access``, ``column`` and
       ``model`` at every corner.
   * - R22
     - Only one planted fault was in a circuit.
     - high
     - The fault ``senseamp_pair_unequal`` draws one nMOS of the sense
       amplifier's latch pair at 1.8 um in place of 2 um.
     - The fault's row ``sense_offset_mean_tt`` in CI; the model's
       ``offset_mean_model_mv`` moved with it, as the README gives.
   * - R23
     - The highest word line while waking, the low bitline at SAE and the
       rail's dip as a word line rises were printed and never judged, and
       ``t_wake_ns`` was not seeded with a failing value.
     - medium
     - Rows of the project's own at every corner: ``wake_word_line_peak`` (30
       mV or less), ``bitline_low_at_sae`` (600 mV or more), ``rail_read_dip``
       (20 mV or less). Every figure of the wake bench starts at a value that
       fails its row. The rail's dip missed with 3 pF of decoupling (20.1 mV at
       ss_cold) and with 3.3 pF at the fast corners (31.4 mV at ff_hot), so a
       kick in the sense-enable chain now returns the charge of a read's word
       line to VWLR as it rises; on VWLD it had lifted the word line over the
       rail, which the access bench's own row ``read_word_line_level`` now
       judges up to SAE.
     - ``wake`` and ``access`` at every corner.
   * - R24
     - Read access moved by 69 ps at ss_cold between reltol=1e-4 and the
       default, and a random sequence at sf_cold stopped ngspice at the
       default.
     - medium
     - reltol=1e-4 in every bench whose figure is a time or a split. The
       inverse pattern bench, which stopped at the default, runs there with a
       hundred Newton iterations a time point; the design notes give each
       bench's tolerance and why.
     - Every bench at every corner in CI; the side-by-side runs in the design
       notes.
   * - R25
     - The header bench loaded VDDP with the columns alone.
     - low
     - The header bench loads VDDP with the 16 slices, their sense amplifiers
       on a common SAE, the control, the decoder and the sense-enable chain, as
       the macro does.
     - ``header`` at every corner.
   * - R26
     - In the drawn slice BL carries more wire than BLB and couples more to
       each word line.
     - medium
     - Belongs to the drawing that follows: balance the two bitlines in the
       slice.
     - With the drawing that follows: the slice's extraction and ``column`` at
       every corner.
   * - R27
     - A reset released in the low phase of CLK left the clock-gate latch
       holding the ACTIVE hold term, so the first edge was swallowed and READY
       rose a cycle late.
     - medium
     - RST_N clears the clock-gate latch (``sg13g2_dlhrq_1``), which can only
       lower the OR gate's input, so it makes no edge.
     - ``seq_tb`` and ``seq_reset``, which release RST_N in each phase; the
       ``reset_active`` mode case, with the release in the low phase.
   * - R28
     - A PD that reaches the clock gate past its latch breaks it.
     - high
     - PD stays behind the latch, as built, and the worst phase is signed off
       (R20).
     - ``wake`` with PD released just after a falling edge; ``seq_tb`` with PD
       in both phases; ``seq_flow``'s clock gate checks.
   * - R29
     - The rows block's row would fail on the schematic from its first run.
     - high
     - R21 lands first. The rows block itself belongs to the drawing that
       follows.
     - ``wlrise`` at ss_cold now; the rows configuration with that drawing.
   * - R30
     - Merging runs into the pattern run raises CI's floor.
     - medium
     - The pattern run is split into the checkerboard and its inverse, each
       over an array preloaded by ``.ic`` and read back; the model bench's CI
       grid is VDD 1.0 V and the corner's own supply. CI still takes 74
       minutes and 557 core-minutes of runs (the design notes, "CI time").
     - CI's time and its five slowest runs in the README.
   * - R31
     - One flow run for all the VDDP logic can't face every edge its nets
       cross.
     - medium
     - Belongs to the assembly that follows: one flow run a block.
     - With the assembly that follows: its LVS.
   * - R32
     - The stock flow buffers ports and adds cells, so the drawn periphery
       would differ from the simulated netlist.
     - high
     - Belongs to the assembly that follows: ports unbuffered, hand-placed
       gates kept, the final netlist written back to SPICE.
     - With the assembly that follows: its LVS and every macro bench on the
       extracted blocks.
   * - R33
     - Most of the power-down current was the sequencer's clock gate switching:
       with CLK running the macro asleep drew 3.473 uA at ff_hot against 1.516
       uA with CLK stopped.
     - medium
     - A ``sg13g2_nand3_1`` of the latched hold, HDR_N0 and PD blocks CLK at an
       ``sg13g2_and2_1`` in front of the latch's gate while the macro sleeps
       with PD high, so CLK reaches only the inputs of that AND gate and of the
       OR gate, whose outputs the sleep state holds.
     - ``leak`` at ff_hot (``pd_leakage``) and at tt, and the review variant
       ``leak_clk_stopped`` at both, in the datasheet.
   * - R34
     - No power-on reset: powered up with the clock-gate latch at 1 and PD low,
       the sequencer can stay in a code with READY high.
     - high
     - RST_N pin rows: hold RST_N low while VDD ramps up.
     - No bench; documents only.

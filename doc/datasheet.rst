kumiko-sram datasheet
=====================

kumiko-sram is a 256-bit single-port 6T SRAM hard macro for IHP SG13G2,
organised as 16 words of 16 bits, for use as a scratchpad or register array
beside a processor core. It takes one access a clock cycle at up to 100 MHz from
one supply of 1.08 to 1.32 V over a junction range of -20 to 85 C. A read drives
its word line from an underdriven rail, about 130 mV below VDD at trim code 2,
which keeps the cell's read static noise margin well clear of its limit. A
power-down mode turns off the periphery and keeps the data in the array, and the
macro wakes in three clock edges.

Every figure on this page names the run that made it and whether it comes from
the schematic, from the extracted column slice or from the read-failure model.
The sign-off of the macro is ``signoff run signoff/kumiko.toml``, whose last
line says whether the macro is signed off. Only SIGNOFF PASS is.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 68

   * - Pin
     - Direction
     - Domain
     - Function
   * - CLK
     - input
     - both
     - Clock, rising edge, 100 MHz nominal
   * - CS
     - input
     - VDDP
     - Access request, sampled at the rising edge, taken only while READY is
       high
   * - WE
     - input
     - VDDP
     - 1 writes D, 0 reads into Q
   * - A[3:0]
     - input
     - VDDP
     - Word address
   * - D[15:0]
     - input
     - VDDP
     - Write data
   * - Q[15:0]
     - output
     - VDD
     - Read data, held until the next read, forced low while the periphery
       is isolated
   * - PD
     - input
     - VDD
     - Power-down request, sampled at the rising edge. A change while CLK is
       low is seen one edge later
   * - RST_N
     - input
     - VDD
     - Asynchronous reset of the sequencer, active low. Reset leaves the macro
       asleep. Hold RST_N low while VDD ramps up, because the sequencer has no
       power-on reset.
   * - READY
     - output
     - VDD
     - High when an access presented at the next rising edge will be taken
   * - TRIM[1:0]
     - input
     - VDD
     - Static underdrive step of the read word line. Code 2 is the signed-off
       setting
   * - VDD, VSS
     - supply
     -
     - 1.08 to 1.32 V

The macro is the subcircuit ``kumiko_sram`` in ``spice/kumiko_sram.spice``, with
its ports in the order CLK CS WE A3..A0 D15..D0 Q15..Q0 PD RST_N READY TRIM1
TRIM0 VDD VSS. Its column slice is drawn (``layout/kumiko_column.tcl``, 2.40 um
by 70.37 um) and the rest of the periphery is given as netlists of kit standard
cells and of the project's own leaf cells.

.. image:: kumiko_column.png
   :width: 60%

Operation
---------

The macro takes CS, WE, A and D at a rising edge while READY is high. A read
returns the word on Q in the same cycle, and Q then holds until the next read.
A write leaves Q as it was. Each access finishes inside its own cycle, so a
read in the cycle after a write to the same word returns the new data, with no
wait.

::

              edge 1        edge 2        edge 3
                 v             v             v
   CLK   _______/^^^^^^\______/^^^^^^\______/^^^^^^\______
   CS    ==X== 1 ========X== 1 ========X== 0 =============
   WE    ==X== 1 ========X== 0 ========X==================
   A     ==X== a ========X== a ========X==================
   D     ==X== d ========X============================
   Q     ==========================X== d ================
                                   ^ at most 4.0 ns after edge 2

Edge 1 writes d into word a, and edge 2 reads it back onto Q.

In the signed-off runs the inputs settle 2.5 ns before the edge that samples
them, and Q is taken by a kit flip-flop at the next rising edge.

On a read, precharge is released, one word line rises from the underdriven
rail, and a copy of the decoder gate, its buffers and a word line driver fires
the sense amplifiers once the bitlines have split by 226 to 376 mV (by corner).
As the word line rises, a kick returns to the rail the charge that the word
line takes, so the rail holds its level through the read. As sense
enable rises, the word line is cut at the decoder, so the low bitline stops
falling. On a write the word line is driven from the full supply and the write
driver pulls the bitline of the zero side low. Precharge returns in the low
phase of CLK.

Power-down and wake-up
----------------------

PD high at a rising edge lowers READY. An access sampled at that same edge
still completes, and Q carries its word to the next edge. At the next edge the
macro is asleep: every word line is clamped low, the periphery is reset,
isolated and turned off by its header, the rail stops bleeding, and Q is forced
low. The array keeps its data on VDD, and the sequencer holds its own clock
high, so CLK can keep running.

With PD low, the first rising edge (E1) turns on the trickle header segment
and the rail, and the second (E2) turns on the main header segments and the
rail select, releases the clamps, the periphery reset and the isolation, and
raises READY. The first access is taken at E3, 20 ns after E1. PD reaches the
sequencer through a latch that is open only while CLK is high, so PD released
just after a falling edge waits half a cycle longer for E1 than PD released
just after a rising edge. That is the slowest phase, and the wake-up below is
given for it: the first correct read of data written before power-down is
valid 35.76 to 37.28 ns after PD falls over the corners (the limit is 50 ns).

.. image:: wake.png
   :width: 90%

Note that Q holds an old value after a wake-up until the first read. It shows
what the output latch held when the periphery came back, not a word of the
array, so don't use it before the first read has completed.

A PD change while CLK is low is seen one edge later than the same change while
CLK is high. It is safe, and costs one cycle of wake-up or of entry. While the
macro sleeps with PD high, CLK stops at the first gate of the sequencer, so you
can keep the clock running: the power-down current with CLK running is within
1.2% of that with CLK stopped (table below). RST_N low puts the macro to
sleep at once, without a clock, and keeps the array's data. A reset released
in either phase of CLK wakes in the same number of edges.

Mode changes
------------

The whole macro was run on transistors through each mode change, once, by
``make modes`` (``doc/modes.rst``, with the run of each case):

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Change
     - What the macro does (tt)
   * - Read in the cycle after a write to the same word
     - Returns the new word, with every bit flipping (``write_read``, access
       1.729 ns).
   * - PD raised with a read
     - The read sampled with PD completes, and Q carries its word to the next
       edge. A write presented in the following cycle (DRAIN) is dropped,
       because READY is already low (``pd_read``).
   * - RST_N while active, during a read
     - READY falls 0.42 ns after RST_N with no clock edge, the read is cut and
       Q is forced low. All 256 cells keep their data, and with PD low the
       macro wakes in the usual three edges after RST_N is released in the
       low phase of CLK (``reset_active``).
   * - CS and WE high while waking
     - No write presented before READY reaches the array, and the first read
       returns the old word (``wake_access``).
   * - PD moved while CLK is low
     - Seen one edge later, both to wake and to sleep. PD released just after
       a falling edge wakes in 36.43 ns at tt (``pd_low_phase``), the slower
       phase, which the wake bench signs off at every corner. No data is
       lost.

The pass of ``make modes`` behind these figures ran on commit 3dd120f, the
same circuit as the sign-off run below.

Trim
----

TRIM[1:0] sets how far the read word line sits below VDD, from about 60 mV at
code 0 to about 165 mV at code 3. Every specified figure is taken at code 2,
about 130 mV at tt. A larger step gives more read margin and a smaller bitline
split at sense enable.

The read split at sense enable and the read SNM follow the code, and Q and
every cell stay right at codes 0 and 3 (``trim_read`` and ``snm_trim`` in
``doc/modes.rst``; code 2 from the sign-off run below).

.. list-table::
   :header-rows: 1

   * - Figure
     - Code 0, tt
     - Code 3, tt
     - Code 0, ss_cold
     - Code 3, ss_cold
   * - Word line level (static, mV)
     - 1137
     - 1032
     - 1021
     - 919
   * - Split at sense enable (mV)
     - 373.4
     - 296.1
     - 288.3
     - 208.1
   * - Read access (ns)
     - 1.71
     - 1.74
     - 2.72
     - 2.80
   * - Read SNM, mean / sigma of 50 samples (mV)
     - 273.5 / 14.1
     - 310.4 / 14.1
     - 281.4 / 14.5
     - 321.1 / 14.6

Electrical characteristics
--------------------------

All figures are at trim code 2 with a 100 MHz clock, at the five corners of the
sign-off: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 85 C),
sf_cold (1.08 V, -20 C) and fs_hot (1.08 V, 85 C). They come from the whole
sign-off run of CI on commit 7fa79da (``.ci/run`` in a clean clone), the same
circuit as this page. The whole-macro rows simulate the extracted column slice
with the rest of the macro on its schematics, the bitcell and sense amplifier
rows the schematic. The power-down current at tt, and with CLK stopped after two
edges at tt and ff_hot, is from the review runs ``leak`` and
``leak_clk_stopped`` of ``crossings/kumiko.toml`` (``signoff sim`` on commit
7fa79da, outside CI): the first is the sign-off's ``leak`` deck at tt, the
second a copy of it with CLK stopped low after two edges.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 10 8

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Source
   * - Read access, clock edge to Q (ns)
     - 4.0
     - 1.732
     - 2.766
     - 1.266
     - 2.174
     - 2.224
     - extracted
   * - Bitline split at sense enable, worst of 8 reads (mV)
     - 100 min
     - 313.3
     - 226.1
     - 376.2
     - 232.8
     - 303.8
     - extracted
   * - Lowest bitline at sense enable, worst of 8 reads (mV)
     - 600 min
     - 851.2
     - 814.2
     - 904.8
     - 827.7
     - 728.8
     - extracted
   * - Read word line above the rail up to sense enable, worst of 8 reads (mV)
     - 10
     - -5.31
     - 0.77
     - -11.36
     - -1.19
     - -5.41
     - extracted
   * - Rail dip as a read's word line rises, worst of 8 reads (mV)
     - 20
     - 5.83
     - 1.98
     - 11.26
     - 4.85
     - 4.95
     - extracted
   * - Wake-up, PD low just after a falling edge to the first correct read (ns)
     - 50
     - 36.23
     - 37.28
     - 35.76
     - 36.65
     - 36.76
     - extracted
   * - Rail error at the first read after wake-up (mV)
     - 10
     - 1.36
     - 0.37
     - 1.19
     - 1.69
     - 0.92
     - extracted
   * - Highest word line while waking, up to E2 (mV)
     - 30
     - 10.43
     - 9.31
     - 11.97
     - 11.34
     - 7.68
     - extracted
   * - Power-down current, CLK running (uA)
     - 4.0
     - 0.02681
     -
     - 1.591
     -
     -
     - extracted
   * - Power-down current, CLK stopped after two edges (uA)
     -
     - 0.02651
     -
     - 1.580
     -
     -
     - extracted
   * - Active power, reads and writes alternating (mW)
     - 0.4
     - 0.3714
     -
     -
     -
     -
     - extracted
   * - Read SNM, mean of 50 samples (mV)
     -
     - 297.2
     - 306.5
     - 263.7
     - 307.5
     - 234.3
     - schematic
   * - Read SNM, sigma of 50 samples (mV)
     -
     - 14.07
     - 14.55
     - 13.66
     - 14.50
     - 13.88
     - schematic
   * - Write margin, mean of 50 samples (mV)
     -
     - 377.4
     - 286.0
     - 464.9
     - 255.6
     - 384.3
     - schematic
   * - Sense offset, sigma of 50 samples (mV)
     - 15
     - 10.77
     - 11.05
     - 10.31
     - 10.96
     - 10.78
     - schematic
   * - Sense offset, mean of 50 samples (mV)
     - +/-5
     - -2.60
     - -2.73
     - -2.41
     - -2.69
     - -2.62
     - schematic
   * - Sense amplifier resolve time (ps)
     - 200
     - 53.4
     - 92.8
     - 34.5
     - 75.8
     - 63.5
     - schematic
   * - Model error in the split at sense enable (%)
     - 10
     - 1.96
     - 2.27
     - 3.03
     - 3.93
     - 1.04
     - model

The read SNM, mean minus 4 sigma at the worst corner, is 178.80 mV (limit
50 mV), and the write margin 176.23 mV (limit 150 mV). At 1.0 V the read SNM's
mean minus 4 sigma is 166.74 mV. In the same run the model bench reads at
1.0 V and at each corner's own supply, and both pass at every corner, so its
minimum operating voltage prints 1.0 V, an upper bound; the VDD sweep below
resolves it.

Curves
------

The read butterfly of the cell at tt, with the word line on the rail and on
VDD, drawn by ``doc/plots/butterfly.py`` from its own runs (``make plots``):

.. image:: butterfly.png
   :width: 70%

The bitline split against time up to sense enable, on transistors (the model
bench's own read of the extracted slice) and from the read-failure model, at
tt and ss_cold, drawn by ``kumiko/vdd_sweep.py`` from the runs of
``make vdd-sweep``:

.. image:: model_split.png
   :width: 70%

The macro's read failure probability against VDD from the model at each corner,
from the same runs (``doc/model_vdd.csv`` holds the figures):

.. image:: model_vdd.png
   :width: 70%

Read-failure model
------------------

``kumiko/model.py`` integrates the bitline discharge, C dV/dt = -I_cell(V_BL,
V_WL(t)), from the start of the word line to sense enable. The cell current is a
table from a DC sweep of one cell, the word line waveform and the sense-enable
delay come from a run of the row driver on the rail with the 16 drawn slices as
its load, and the bitline capacitance from a known charge drawn from one drawn
slice. The read SNM spread, the spread of the split and the sense offset come
from threshold shifts of 10 mV on each device, scaled by the kit's mismatch
coefficients (3.9 mV um for nMOS, 2.2 mV um for pMOS). A cell fails when its
read SNM falls below zero, or when the split at sense enable falls below the
sense amplifier's offset. The macro fails when any of its 256 cells does, and
its minimum operating voltage is where that happens with a probability of
1e-3.

The model bench runs at every corner in CI (``model`` in
``signoff/kumiko.toml``). Its transistor reference is its own read of the 16
drawn slices through the row driver on the rail and the sense-enable chain.
The figures below, at each corner's own supply, are from its runs in the
sign-off run of CI on commit 7fa79da, beside the 50-sample sigma of the snm and
offset benches at the same corner from the same run. The minimum operating
voltage is from the runs of ``make vdd-sweep``, which run the same bench with
more supply points, on commit 7fa79da.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Split at sense enable, model (mV)
     - 316.3
     - 218.0
     - 389.9
     - 214.4
     - 324.1
   * - Split at sense enable, transistors (mV)
     - 310.2
     - 213.2
     - 378.4
     - 206.3
     - 320.8
   * - Model error at sense enable (%, at most 10)
     - 1.96
     - 2.27
     - 3.03
     - 3.93
     - 1.04
   * - Model error 0.1 ns after the word line's 50% point (%)
     - 7.5
     - 8.1
     - 9.2
     - 9.4
     - 5.3
   * - Word line to sense enable, model block run / transistors (ps)
     - 175.9 / 176.5
     - 257.4 / 258.3
     - 129.9 / 130.4
     - 201.1 / 201.6
     - 233.6 / 234.6
   * - Bitline capacitance (fF)
     - 28.3
     - 28.2
     - 28.2
     - 28.3
     - 28.2
   * - Read SNM sigma, model / snm bench (mV)
     - 11.1 / 14.1
     - 11.4 / 14.5
     - 10.8 / 13.7
     - 11.6 / 14.5
     - 10.9 / 13.9
   * - Sense offset sigma, model / offset bench (mV)
     - 10.6 / 10.8
     - 11.4 / 11.1
     - 9.3 / 10.3
     - 10.9 / 11.0
     - 10.6 / 10.8
   * - Minimum operating voltage, model (V)
     - 0.70 or lower
     - 0.789
     - 0.70 or lower
     - 0.712
     - 0.70 or lower

The model's read SNM sigma is about 21% below the 50-sample figure, because it
counts threshold mismatch alone and the kit's mismatch model also moves width,
length and mobility. Its sense offset sigma agrees within 10% (9.4% below at
ff_hot, within 3.1% elsewhere). A read upset is far less likely than a sense
failure at every supply of the sweep (the read SNM stays above 160 mV), so the
minimum operating voltage is set by the split at sense enable against the
offset. Early in the read, 0.1 ns after the word line's 50% point, the
model is further off (up to 9.4% at 0.1 ns, at sf_cold), because the word line's
coupling into the conducting access device lifts BL, which the model leaves out.
The minimum operating voltage is a prediction of the model alone, at 100 MHz
with the word line on the rail at code 2. At ss_cold, 0.70 and 0.75 V, SAE
misses the read phase (which ends 5 ns after the edge), and the sweep counts
those points as failures. Everywhere else the sense margin sets the minimum
before timing does.

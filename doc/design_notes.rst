Design notes
============

Each failure met while the macro was designed is kept here with its cause and
its fix, so that you don't meet it again.

Supply renamed in a long subcircuit call
----------------------------------------

The operating point of an early pattern run listed a node named ``{vdd}`` near
0 V. The expanded netlist showed that the VDD-side gates of the control block
(the WRITE gate and the 16 Q isolation gates) were on that node, which nothing
drove. ngspice renames a node that has the name of a parameter (here ``vdd``,
which every bench defines) when it stands at the 100th place or later of a
subcircuit call, and the control block's call had 139 nodes. A deck of one
resistor in a subcircuit shows the same with 99 dummy ports before VDD, and
not with 98.

The output latch bits are now their own subcircuit, ``kumiko_outlatch``, so no
call in the macro has more than 88 nodes. Keep every call well under 100 nodes.

A register output that is its own input
---------------------------------------

Every write of the first macro runs behaved as a read. The write-enable
register had its output named ``we`` and its input ``WE``, and SPICE node names
are case-insensitive, so the flip-flop drove its own input against the bench.
The register outputs are now ``we_q`` and ``we_q_n``. ``tests/test_netlists.py``
fails on two node names of one subcircuit that differ only in case, and on a
subcircuit call of more than 90 nodes.

Time step collapse in the macro transients
------------------------------------------

The macro benches stopped with "timestep too small" a nanosecond or two after
the start, before any input had moved, at a time that shifted with every change
of step, tolerance or integration method. ngspice named the first node of the
deck as the trouble node, and a run that printed its last node voltages showed
NaN there, so the whole solution had gone bad rather than one node. Without the
array the same deck ran, and the cause was the operating point. Every bitcell
is symmetrical at the nominal corner, so the operating point put all 256 cells,
the 16 output latches and the sequencer's hold latch at their metastable
points, and their fall off those points a nanosecond later stalled the solver.

Every macro bench now sets each cell to a known word by ``.ic``, and sets the
hold latch and the output latches, all written by ``benches/stimulus.py``.
Each start word is the inverse of the first word written, so a lost write still
reads wrong.

Slow transients behind a 0 V meter
----------------------------------

A 0 V source in series with the macro's supply, used to read its current, made
every transient about three times slower (146 s against 50 s for the first
4.8 ns of the access bench). The current is now read across a 10 mOhm resistor,
which drops 10 uV at 1 mA.

With the start fixed, Gear integration at the default tolerance ran the 80 ns
access bench in 141 s with a maximum step of 0.2 ns, against 287 s with
``reltol=1e-4`` and a 0.1 ns step. The 0.2 ns step was not robust: in the first
whole sign-off run the time step still collapsed at a clock edge in the access
bench at ss_cold (35.6 ns) and in the pattern bench at fs_hot (112.8 ns). The
same access deck ran through with a 0.1 ns step (209 s), and with ``itl4=50``
and the 0.2 ns step it stopped at the same 35.6 ns. The macro benches use Gear
integration at the default tolerance with a 0.1 ns step.

Comparison in a ``let``
-----------------------

``let got = qv > half`` in an ngspice control block does not compare. The
``>`` redirects the output to a file named ``half``, and ``got`` takes the value
of ``qv``. A read check built this way flagged correct bits as wrong. Use
``gt`` in a ``let``. Inside an ``if`` the ``>`` compares. The same holds for
``<``, which leaves the variable undefined: use ``lt``.

Write-margin bench stopped at its start check
---------------------------------------------

In the first whole sign-off run the write-margin bench gave no value in 50 of
50 samples at ff_hot, 37 at fs_hot and 16 at tt. Its check that the cell
starts with Q high wanted QB below a tenth of the supply, but with the word
line on the full supply and BLB at VDD the access device lifts QB to 148 to
177 mV at ff_hot, so the check failed a cell that held its state. The check now
wants QB below 0.4 of the supply, and the sweep is a slow transient ramp of BL
from a state set by ``.ic`` instead of a DC sweep from a nodeset. A ``signoff
sim`` of ``wm`` then gave figures in every sample at ff_hot, fs_hot and tt.

Parameter named after a function
--------------------------------

A bench parameter named ``ln`` broke the deck, because ``ln`` is a built-in
function of ngspice expressions. Give parameters whole-word names that are not
functions.

Active power over its limit
---------------------------

The first power run at tt gave 0.4068 mW against the limit of 0.4 mW. A read
let the low bitline fall to about 0.16 V, because the word line stayed up for
about 0.35 ns after sense enable, and the rail bleed took 41 uA. The word line
is now cut from the sense-enable latch node ahead of the SAE buffer, the two
inverters at the end of the sense-enable chain were removed, and the rail's
divider pMOS and bleed units were scaled by the same factor (0.7u to 0.52u
wide, 2u to 2.7u long). Code 2 then steps 121.6 mV below VDD with 31.3 uA of
bleed at tt (58.5 mV at code 0, 157.1 mV at code 3, from an operating point of
the rail alone), and the power bench gives 0.3894 mW (0.3901 mW in the CI run
of commit 907b50c).

Bitline split larger than planned
---------------------------------

The plan sized the sense-enable chain for about 200 mV of bitline split at the
weakest corner. With the chain cut to the copy of the word line driver and the
three gates that form and buffer SAE, the CI run of commit 907b50c still gives
590.7 mV at tt, 448.6 mV at ss_cold, 441.2 mV at sf_cold, 553.5 mV at fs_hot
and 662.3 mV at ff_hot, because SAE fires about 0.32 ns after the word line
crosses half the supply (read from a saved run of the access bench at tt). The
low bitline at SAE is 641, 668, 679 and 674 mV at tt, ss_cold, sf_cold and
ff_hot, but 552 mV at fs_hot, where the fast nMOS cell discharges the bitline
while the slow pMOS stretch the chain. That misses the plan's 0.6 V, below
which the access device leaves saturation, and stays open. It bears on the
model's constant-current assumption, not on a row that is judged now. A shorter
split needs SAE started from the copy driver's input or a faster SAE buffer, or
the replica-bitline timer that the specification names as later work.

The chain was rebuilt later, as the section "Sense-enable chain too slow for a
short split" tells. On the drawn slice the eight back-to-back reads of the
access bench now give 171 to 330 mV over the corners with the low bitline at
825 mV or above.

Rail start-up margin at ss_cold
-------------------------------

Scaling the bleed down for active power raised the rail's output resistance to
about 3.6 kOhm and its settling constant to about 7 ns. In the CI run of commit
907b50c the rail is 9.827 mV from its settled level at the edge that launches
the first read at ss_cold, against the limit of 10 mV (0.439 mV at tt,
5.394 mV at fs_hot). It is the smallest margin of the macro. Any further cut of
the bleed must be paid for in start-up, for example by starting the bleed one
edge earlier. The boost described under "Rail start-up fixed by a boost while
waking" replaced that trade.

Sense-enable chain too slow for a short split
---------------------------------------------

The figures of this section and of the four after it come from ``signoff sim``
runs of one bench at a time on the working tree while the repairs were made,
before commit e9540fd. Figures named as from a CI run come from the run that
the README names.

The first repair kept the chain as a copy of the word line driver followed by
an ``o21ai_1`` that formed and held SAE and an ``inv_8`` that drove it. In a
read of the column bench at ss_cold the two gates took 276 ps and 228 ps, so
SAE still came 443 ps after the word line crossed half the supply. Each kit
gate costs 70 to 120 ps at ss_cold, and an ``o21ai_1`` loaded by a large
inverter is the slowest of them. The hold gate was needed only because the
word line cut also ended the copy word line.

The cut now acts at the decoder. WLEN is no longer cut, and every final
decoder gate is a ``nand4_1`` whose fourth input, WLCUT_N, falls as SAE rises.
The copy in ``kumiko_sedelay`` hangs on the uncut WLEN through a copy of the
same gate, so it stays up to the end of the phase and SAE needs no hold. SAE is
formed by a ``nand2_2`` on DEL and RD and tapered through ``inv_2``, ``inv_4``
and ``inv_16``. RD carries the write-enable register's inverse, so SAE never
fires on a write.

Column bench against the macro
------------------------------

With the copy word line unloaded, the column bench gave 250 mV of split at
ss_cold while the access bench of the macro gave 40 mV. The column schematic
carries no wire, and the macro adds 12 fF of estimated wire to every word line
and 6 fF to every bitline, so its word line rose about 130 ps later than the
copy. A column bench for schematic tuning has to carry the same wire as the
array. The copy word line now carries half a row of access gates and 6 fF, so
that it follows the real word line's slope over the corners.

Access bench measured one cycle long
------------------------------------

The eight back-to-back reads of the access bench first gave 11.6 to 12.6 ns.
Q started at 0, so the eight bits that the first read leaves at 0 never moved,
and their first crossing after the edge came in the next read. The bench now
starts the output latches at the inverse of the first word, so every bit moves
in every read, and it seeds each crossing time with a failing value.

Time step collapse at sf_cold
-----------------------------

The access bench stopped at sf_cold with "timestep too small" 1.7 ns after the
first read's clock edge, as SAE rose. The same deck ran through with a 0.05 ns
maximum step (2.31 ns, 222 mV) and with ``reltol=1e-4`` (2.26 ns, 205 mV). The
8% spread between the two shows that the default tolerance is too loose for the
split, so the access bench uses ``reltol=1e-4``.

Word line kick at the end of a write
------------------------------------

The write bench now drives the column through the control's own gates and ends
each write in order: the word line falls, then WDE, then precharge. With the
order fixed the word line still rose 23 to 35 mV above VDD for a few tens of
picoseconds as it turned off, which is the driver's own input coupling through
its gate-drain capacitance, not the precharge. The bench therefore takes the
word line's peak from WDE's rise to the falling clock. A driver with a slower
input edge would remove the kick, and nothing in the cell moves with it.

Rail start-up fixed by a boost while waking
-------------------------------------------

The first rail's 9.83 mV at ss_cold was partly luck. Its tail at E3 (+27 mV)
cancelled the dip when VWLD charges from VWLR (-19 mV with VWLD from 0 V), and
in the macro VWLD sits at 0.16 V asleep and about 0.67 V by E3. A copy of the
divider five times as strong, with its own trim switches, now runs from E1 to
about 6 ns after WLS_EN, so that it also covers the dip. Four failures were met
on the way: bleed legs switched at the bottom pulled VWLR down about 20 mV at
release, because their long channels recharged from VWLR (the switch is now at
the top); a slow release edge raised VWLR by 25 mV (the edge is squared by two
inverters); the boost and the main divider disagreed by up to 12 mV over 50
samples (larger main devices, and an always-on switch in the main divider so
that both keep one ratio); and the switch charge at release kicked VWLR up 6
to 7 mV (12 fF from the complementary boost signal cancels it). Power-down
leakage rose by 43 nA at ff_hot through the boost's off switches.

Drawn latch with a built-in offset
----------------------------------

The first drawn slice read a 0 as a 1 with 148 mV of split at ss_cold, while
its schematic read it right. Each latch pair was one diffusion strip drawn
ABBA, so the two outer drain strips of one device and both end dummies, whose
gate, source and drain were all on OUT, loaded OUT with several femtofarads
more than OUTB. LVS can't see such an imbalance. The pairs are now drawn so
that OUT and OUTB carry the same strips and dummies.

Active power cut by clock gating
--------------------------------

After the sense timing and the write end were repaired, the power bench gave
0.3761 mW at tt. The 16 data registers now take their clock through a kit
clock gate (``lgcp_1``) that only a write opens, which brought it to 0.3612 mW,
and the sequencer's clock is now also held high in ACTIVE while PD is low,
because no edge can change its state there, which brought it to 0.3353 mW. PD
must then change while CLK is high in ACTIVE too, as the pin table asks; the
power-down entry bench now raises PD 0.5 ns after a rising edge.

Model's loads taken from the schematic cells
--------------------------------------------

The model's first word line block loaded the row with 16 schematic bitcells and
the extracted slice's word line wire, and 16 schematic sense amplifiers on SAE.
At tt the word line then crossed its 50% point 11 ps later and SAE 5 ps later
than in the transistor read, so the SAE delay came out 185 ps against 191 ps.
The schematic devices carry the kit's pre-layout estimates (``pre_layout=1``),
which the extracted slice's devices don't. The row and SAE loads of the model's
block run are now 16 extracted slices with their bitlines held at the supply,
which gives 190.0 ps against 190.9 ps (``signoff sim`` of the model bench, tt).

Bitline capacitance read against the other bitline
--------------------------------------------------

The model's first capacitance run drew a known charge from BL and subtracted the
drift of BLB, which gave 37.2 fF and a model 27% low at tt. BLB was not idle: as
BL and OUT fall, the latch's pMOS pulls OUTB, and BLB with it, from the level
that PCHB's rising edge left (about 40 mV above VDDP) back to VDDP. The figure
is now the charge over BL's own drop (28.3 fF with every cell holding 0), and
the integration starts from that kicked level instead of VDD.

Offset bisection at a low supply
--------------------------------

The model's offset run first took a latch still undecided at the end of its
run as sitting on the balance point. At ss_cold and 0.8 V the latch is merely
slow, so every bisection stopped at its first step and the offset's spread came
out as 0 mV. Only the sign of OUT - OUTB is taken now.

Word line rise over its budget
------------------------------

The block bench of the word line (``wlrise``) gives a 10 to 90% rise of
389.7 ps at ss_cold against the plan's 150 ps with schematic cells as the row,
and 357.8 ps with the 16 drawn slices. With VWLD ideal it was 254 ps, and with
a step on WLB as well 205 ps (schematic row), so both the sag of VWLD through
the read select switch (84 mV) and the 2 um driver pMOS, with about 0.96 V of
gate drive, take part. A 6 um driver with a 12 um select switch still gives
227.3 ps on the drawn row. Read
access meets its limit with 29% to spare at ss_cold and the sense timing tracks
the word line through its copy, so the driver stays at 2 um and the row stays
open in the pending list. The same bench shows the rail dipping 21 to 34 mV as
a word line rises, over the rail's 20 mV budget, and PCHB falling in 79 to
138 ps from a plain ``buf_4``, not spread over 0.5 ns as planned. The header's
droop still meets its 50 mV budget (at most 35.5 mV at ff_hot).

Clock gate opened by the stock clock tree
-----------------------------------------

The first route of the sequencer through the stock flow built its clock tree on
CLK, which delayed the hold latch's gate to match the state flip-flops. The
latch then closed about 0.28 ns after the OR gate's CLK input had fallen, so a
PD change early in the low phase could reach the OR gate while CLK was low and
make a false edge (a hold slack of -0.349 ns against PD from the falling edge).
The tree is now built on the gated clock alone, so the latch and the OR gate
take the same CLK edge, as in a clock-gating cell.

Pattern run stopped by the sequencer's instance order
-----------------------------------------------------

The first CI run after the sequencer's netlist moved to Yosys' ``write_spice``
stopped the pattern bench at ss_cold with a time step too small at 337 ns,
where the run of the older converter had passed. The two netlists held the
same 29 instances with the same connections, in reverse order, and nothing
else in the pattern run had changed, so only ngspice's node numbering differed.
The script now writes the instances sorted by name, the order of the passing
run. The pattern bench at ss_cold is close to a numerical edge of the
simulator, and a change of node order elsewhere can bring this back; a time
step too small is then a simulation failure to chase, never a pass.

Word line rise met by a buffer after the final gate
---------------------------------------------------

The three recorded attempts above widened the driver and the select switch
but kept the ``sg13g2_nand4_1`` final gate driving the driver's gate, so every
micron added to the driver slowed its own input edge. An ``inv_2`` and an
``inv_4`` after each final gate, and after its copy in the sense-enable chain
so that SAE still tracks, brought the rise to 114.8 ps at ss_cold with a 6 um
driver and a 16 um read select switch (``signoff sim signoff/kumiko.toml
wlrise --corner ss_cold``, the same at reltol=1e-4 and at the default). The
rail's kick (below) holds the rail up during the rise and brings it to
105.1 ps. The fourth attempt record gives the figures, and the row is no
longer pending.

Wake-up at the worst phase of PD
--------------------------------

PD reaches the sequencer through its clock-gate latch, which opens only in the
high phase of CLK. PD released just after a falling edge therefore waits half
a cycle longer for E1 than PD released just after a rising edge, and the mode
case that released it there woke in 47.65 ns at ss_cold against the 50 ns
limit, while the wake bench, releasing it after a rising edge, printed
42.45 ns. The wake bench now releases PD 0.5 ns after a falling edge. To win
back the margin the sequencer lost its second wake state: the whole header,
the rail select and READY now turn on together at E2, and the first access is
taken at E3. The rail is already within its error at E3 because the boost
charges it from E1, and the header's inrush with the whole header turning on
at once is judged by ``header_inrush`` (5 mA) on the header bench, which now
loads VDDP as the macro does. Over the corners the wake-up is 35.76 to
37.28 ns (worst at ss_cold, 25% under the limit), with the rail within
1.69 mV of its settled level at the first read and no word line above 12.0 mV
while waking (the clean-clone CI run of commit 7fa79da). The rail alone under
mismatch keeps less margin at E3; see "Rows with less than 10% to spare".

Reset released in the low phase of CLK
--------------------------------------

RST_N cleared the sequencer's state flops but not its clock-gate latch. A reset
pulsed while the macro was active and released in the low phase left the
latch holding the ACTIVE hold term, which kept the gated clock high through
the next rising edge, so READY rose a cycle late. RST_N now clears the latch
(``sg13g2_dlhrq_1``), which can only lower the OR gate's input and so makes no
edge of its own. ``seq_tb`` and ``seq_reset`` release RST_N in each phase, and
the stimulus starts every macro bench with the latch cleared, as the reset
leaves it.

Power-down current of the clock gate
------------------------------------

Asleep with CLK running at 100 MHz, the macro drew 3.473 uA at ff_hot against
1.516 uA with CLK stopped: CLK reached the latch's gate and the OR gate on VDD,
and their inner nodes switched every cycle. A ``sg13g2_nand3_1`` of the
latched hold, HDR_N0 and PD now blocks CLK at an ``sg13g2_and2_1`` in front of
the latch's gate once the latch holds the sleep state, so CLK reaches only the
inputs of that AND gate and of the OR gate, whose outputs the sleep state
holds. The flow's gating checks were set for the AND gate, whose enable moves
inside the high phase by design.

The first comparison at tt looked like a miss: 0.0344 uA with CLK running
against 0.0238 uA with CLK held low from the start. Two things were wrong with
it, neither in the circuit. At the default tolerance, the leak bench's
10 mOhm supply meter reads charge errors of the solver at each clock edge as
current: at reltol=1e-4 the same run gives 0.0262 uA. And CLK held low from
the start never lets the latch take the sleep state, so the reference was a
state the macro never sleeps in; the review variant now stops CLK after two
edges. The sequencer alone, asleep at tt, draws 7.15 nA with CLK running,
5.95 nA with CLK stopped after its first edge, and 5.22 nA with CLK never
started (ngspice on the sequencer's netlist alone, outside the project's
benches). The leak bench now runs at reltol=1e-4.

Rail dip as a read's word line rises
------------------------------------

A read's word line and its copy in the sense-enable chain draw 50 to 90 fC
from VWLR as they rise, which the rail's divider returns only over many
cycles, so the decoupling capacitor alone held the dip. With 3 pF the access
bench's new row ``rail_read_dip`` read 20.11 mV at ss_cold against its 20 mV
budget, and with 3.3 pF (47 um square) 18.59, 24.08, 31.42, 21.76 and
21.28 mV at ss_cold, tt, ff_hot, sf_cold and fs_hot: the charge grows faster
than the supply at the fast corners, and the capacitor would have needed about
6 pF (``signoff sim signoff/kumiko.toml access`` at each corner, on the
design before the kick). The sense-enable chain now carries a kick. A gate of its own, timed as
the decoder's final gate and its first inverter, lifts the bottom plate of a
60 fF MIM capacitor on VWLR as a read's word line rises, so that it returns
about the charge that the row and the copy take. The capacitor's fall at the
end of WLEN takes the charge back while no word line is up, so a run of reads
still rides the rail that the divider holds, as before (``rail_droop_mv``). A
first
kick driven from the copy's own decoder gate loaded that gate and moved SAE
later, which raised the split at SAE by 40% at tt and lowered the low bitline
to 700 mV. The decoupling capacitor went back to 3 pF, which keeps the rail's
error at the first read after wake-up further from its 7 mV (the worst of 50
samples was 6.73 mV at tt with 3.3 pF).

Kick on VWLD lifted the read's word line over the rail
------------------------------------------------------

The kick's capacitor first sat on VWLD, behind the 16 um read select switch.
There its charge reached the word line before it reached the rail's 3 pF,
and VWLD stood above VWLR through the read. The access bench's new row
``read_word_line_level``, the read's word line at its highest from the
launching edge to SAE less VWLR at the launching edge, read 8.8 mV at tt and
1.8 mV at ff_hot with the capacitor on VWLD, against -5.3 mV at tt, 0.9 mV at
ss_cold and -11.3 mV at ff_hot with it on VWLR, with about the same dip
(5.73 against 5.83 mV at tt, 11.17 against 11.26 mV at ff_hot). The read SNM
is judged at the rail's level, and each 10 mV more on the word line costs
about 4 mV of it (from the two trim codes of the ``snm_trim`` mode case). On
VWLD the kick also fired on writes, where VWLD sits at VDD through the write
select and a read's charge is not taken. The capacitor now sits on VWLR, and
RD gates the kick, so a write leaves it still. The rise at ss_cold is 105.1 ps
in place of 83.8 ps. The figures are from ``signoff sim signoff/kumiko.toml
access`` at each corner named and ``wlrise --corner ss_cold`` on copies of
commit fc70d2a with the capacitor on each node and the new measure in the
access deck.

Driver's Miller step at the cut
-------------------------------

The mode case ``trim_read`` at code 0 printed the read's word line 6.5 mV
above VDD at tt (``wl_underdrive_mv`` -6.516, against 98.3 mV before the
decoder's buffers). A trace of that read (ngspice on the run's own deck with
the rail, VWLD and the word line written out) showed the word line flat at
1.125 V, 7 mV under VWLR, until SAE, and a step to 1.207 V for about 40 ps as
the cut begins: the ``sg13g2_inv_4`` in front of the driver now raises the
driver's input in tens of picoseconds, and its edge couples through the
driver's gate-to-drain capacitance before the nMOS pulls the word line down.
The same step stands with the kick on either node (``wl_cut_peak_mv`` 82.5 mV
at tt, 86.6 mV at ss_cold and 72.2 mV at ff_hot with the kick on VWLR). It
comes after SAE, when the split is taken, and lasts a few percent of the time
the cell is read, so it is printed and not judged; the low storage node's
highest point while the word line is up (``read_bump_mv`` in ``trim_read``)
is the figure that would show it reaching the cell. A slower rise of the
driver's input, from a gate with a weaker pull-up, would shrink it at the
cost of the write's end order, and is left to the drawing of the rows.

Operating point at sf_cold with the kick on VWLR
------------------------------------------------

With the kick's capacitor moved onto VWLR, the clean-clone CI run of commit
af015f9 lost the access bench at sf_cold: its operating point failed in
dynamic and true gmin stepping, in source stepping and in the transient
operating point, and every node came back NaN. The same deck with the
capacitor on VWLD, or with ``rshunt=1e12`` (1 TOhm from every node to ground),
found its operating point in dynamic gmin stepping; gating the kick with RD or
not made no difference (ngspice on copies of the run's own deck, 3 ns each).
The inverse pattern bench at reltol=1e-4 failed both gmin steppings at
sf_cold without it, and found its operating point with it. Both
benches now set ``rshunt=1e12``, which draws about a picoampere a node at the
supply, far under any figure of either bench; the leak bench, whose figure is
tens of nanoamperes at tt, does not use it. With it the access bench ran to
its end at sf_cold (2.174 ns, 232.8 mV split). At ss_cold, beside the CI run
without it, the access time moved from 2.76579 to 2.76594 ns, the split from
225.85 to 226.08 mV, the low bitline from 813.94 to 814.17 mV, the rail's dip
from 1.99 to 1.98 mV and the word line over the rail from 0.91 to 0.77 mV,
1.3% of that row's 10 mV, the largest move (ngspice on copies of the CI run's
decks of commit af015f9 with the option added).

Rows with less than 10% to spare
--------------------------------

One locked row and two of the project's own are met with less than 10% of
their limits to spare in the clean-clone CI run of commit 7fa79da, each as
the price of a repair above.

``rail_startup_tt`` and ``rail_startup_fs_hot``, the project's rows of the
rail alone at the first read after wake-up, worst of 50 mismatch samples:
6.473 mV at tt (7.5% under the 7 mV limit) and 6.340 mV at fs_hot (9.4%
under), against
2.739 mV at tt in the CI run of commit c7c4762. The first read now comes at E3,
10 ns sooner after the boost starts at E1, and the decoupling capacitor grew
from 2 to 3 pF for the rail's dip, while the boost was sized for 2 pF and
E4. The worst sample is the same sample 2 at every corner, so the boost's own
mismatch sets it. The wake-up at the worst phase would need the fourth edge
back to give the rail its margin (47.65 ns against 50 ns at ss_cold before the
sequencer lost WAKE2, 4.7% to spare), so the rail keeps the tighter margin.
A stronger boost, retuned on the 3 pF capacitor for E3, would win it back; it
is not done here, and belongs with the drawing of the rail.

``active_power``, a locked row, reads and writes alternating at tt: 0.3714 mW against
0.4 mW (7.2% to spare), against 0.3465 mW at commit c7c4762, 24.9 uW more.
In that span the final decoder gates and their copy gained their buffers, the
word line driver grew to 6 um and the read select switch to 16 um, the kick
was added, all for ``word_line_rise`` and the rail's dip, and the sequencer's
clock gate changed; how much each takes was not measured. Smaller buffers
would give back part of it at the cost of the rise's margin; that trade is
not made here.

Inverse pattern stopped at the default tolerance
------------------------------------------------

The first run of the inverse checkerboard bench stopped at ss_cold with
"timestep too small" at 55.7 ns, on the harness's CLK node, at the default
tolerance (``signoff sim signoff/kumiko.toml pattern_inverse --corner
ss_cold``). It is the failure that the review met with a random sequence at
sf_cold, which ran to its end at reltol=1e-4. At reltol=1e-4 the inverse bench
ran to its end, but took twice as long as the checkerboard, the longest run of
CI. With a hundred Newton iterations a time point (``itl4=100``) in place of
ten, it ran to its end at the default tolerance at ss_cold with the same count
of wrong bits, zero, but the clean-clone CI run of commit af015f9 lost it at
sf_cold with "timestep too small" 347 ns in, so it runs at reltol=1e-4. A run
that stops voids its rows, and is never a pass.

Solver tolerance of each bench
------------------------------

Every transient bench runs Gear integration with KLU. A bench whose figure is a
time or a split, or whose run stopped at the default, sets reltol=1e-4: the
access time moved by 69 ps at ss_cold between the two, and a random sequence at
sf_cold stopped at the default and ran to its end at 1e-4. The others keep the
default reltol=1e-3 because their figures are counts of wrong bits, edge
counts or an average supply power, none of which is a time or a split. The
inverse pattern bench was loosened from 1e-4 to the default on side-by-side
runs at ss_cold, and went back to 1e-4 when CI lost it at sf_cold (its row
below); no bench is looser than it was.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Bench
     - reltol
     - Why
   * - access
     - 1e-4, rshunt
     - access time and split at SAE; 2.851 against 2.920 ns at ss_cold
       between 1e-4 and the default in the review. The 1 TOhm shunts hold
       its operating point at sf_cold (above)
   * - wake
     - 1e-4
     - wake-up time and the rail's error at the first read
   * - write
     - 1e-4
     - word line to precharge time, bitline levels at the cut
   * - wlrise
     - 1e-4
     - rise time; 114.803 ps at 1e-4 and 114.804 ps at the default, at
       ss_cold (``signoff sim signoff/kumiko.toml wlrise --corner ss_cold``
       on each deck)
   * - offset, precharge
     - 1e-4
     - a split at the sense amplifier's inputs and the bitlines' equalised
       split
   * - rail
     - 1e-4
     - the rail's error at the first read. The worst of 50 samples at
       ss_cold was 5.52 mV at 1e-4 and 5.30 mV at the default, with 3 pF
       of decoupling; the tighter figure stands
   * - column
     - 1e-4
     - the split at SAE of the drawn slices
   * - leak
     - 1e-4
     - an average of nanoamperes through a 10 mOhm meter with CLK
       switching: at tt with CLK running it read 0.0344 uA at the default
       and 0.0262 uA at 1e-4, so the default's charge error at each edge
       was a third of the figure
   * - pattern_inverse
     - 1e-4, rshunt
     - it stopped with "timestep too small" at 55.7 ns at ss_cold at the
       default with ten iterations a time point. At reltol=1e-4 it ran to its
       end with no wrong bit in 35.5 minutes, and at the default with a
       hundred iterations a time point also with no wrong bit, in 18.6
       minutes (both at ss_cold on a machine running 11 simulations). In the
       clean-clone CI run of commit af015f9 the default with a hundred
       iterations stopped at sf_cold, 347 ns into its 370 ns, so it went
       back to 1e-4, with the 1 TOhm shunts for its operating point
   * - model decks
     - 1e-4
     - the word line, cell current and split runs whose times and splits the
       model takes, and its transistor read
   * - mode cases pd_low_phase, reset_active, trim_read, write_read
     - 1e-4
     - wake-up, READY and access times
   * - pattern, pdentry, mode cases wake_access and pd_read
     - default
     - counts of wrong bits and the edge at which READY moves; every run
       must still end, and a stop voids its rows
   * - power
     - default
     - active power averaged over 16 cycles, 0.37 mW at tt, where the
       solver's charge error is nanoamperes
   * - header, writedrv
     - default
     - a droop, an inrush peak, an off leakage and a bitline level of block
       runs, none a time or a split

CI time
-------

The clean-clone CI run of commit 7fa79da, with an empty HOME and nothing else
running on 8 cores, took 74 minutes (1:13:40) against the aim of 30, and its
runs add up to 557 core-minutes against the aim of 180. Its slowest runs
(minutes from each run's command file to its log's last line):

.. list-table::
   :header-rows: 1

   * - Run
     - Minutes
   * - ``pattern_inverse`` at tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 35.2, 33.7, 33.5, 34.9, 32.9
   * - ``pattern`` at tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 15.0, 14.5, 16.3, 18.6, 14.2
   * - ``access`` and ``wake`` at sf_cold
     - 12.9 each

What stands in the way:

- The two pattern benches. Each simulates the whole macro with the 16
  extracted slices through 37 cycles, and the inverse one runs at
  reltol=1e-4, since at the default it stopped at ss_cold and, with a
  hundred iterations a time point, at sf_cold. Their ten runs make up
  249 core-minutes, 45% of the sum,, and the inverse ones alone set CI's floor:
  they start after the first wave of runs and end last but for the faults.
- The access and wake benches, five runs each of 11 to 13 minutes, whole
  macro transients; the access bench saves every bitline for its measures.
- The 50-sample benches: offset at six rows and rail at five, each sample a
  run of its own, and the planted faults, which run the offset bench at tt,
  the rail bench at ss_cold and the model bench at tt once more.

What was done: the pattern run was split in two, so that no run holds both
patterns; the model bench's CI grid holds two supplies a corner, 1.0 V and the
corner's own, which brought it from about 11 minutes a corner to about 5; the
inverse pattern's tolerance was loosened on side-by-side runs at ss_cold and
went back when CI lost it at sf_cold. What was not tried: the macro benches'
0.1 ns cap on the time step, which holds every run to at least 3700 points;
one slice with lumped loads in place of the row of 16 extracted slices in the
block benches; and a shorter pattern that still writes and reads every word.
Each of these changes what a bench sees, so each needs its own side-by-side
runs at ss_cold before it can stand.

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

With the start fixed, Gear integration at the default tolerance and a maximum
step of 0.2 ns ran the 80 ns access bench in 141 s, against 287 s with
``reltol=1e-4`` and a 0.1 ns step, so the macro benches use the former.

Comparison in a ``let``
-----------------------

``let got = qv > half`` in an ngspice control block does not compare. The
``>`` redirects the output to a file named ``half``, and ``got`` takes the value
of ``qv``. A read check built this way flagged correct bits as wrong. Use
``gt`` in a ``let``. Inside an ``if`` the ``>`` compares.

Parameter named after a function
--------------------------------

A bench parameter named ``ln`` broke the deck, because ``ln`` is a built-in
function of ngspice expressions. Give parameters whole-word names that are not
functions.

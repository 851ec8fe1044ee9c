Word line rise, attempt 4
==========================

What the first three missed
---------------------------

Attempts 1 to 3 widened the word line driver's pMOS and the rail's read
select switch, but left the decoder's ``sg13g2_nand4_1`` driving the driver's
gate directly. Every micron added to the pMOS added gate load to that weak
gate, so the driver's input edge slowed as its output stage grew, and the rise
stopped improving near 230 ps. The rail's dip through the select switch was
the second term, not the first.

What this attempt changed
-------------------------

In the design itself, not in a copy of a run:

- each final decoder gate drives an ``sg13g2_inv_2`` and an
  ``sg13g2_inv_4`` before the word line driver, and the copy of the decoder
  gate in the sense-enable chain carries the same pair, so that SAE still
  tracks the word line;
- the driver's pMOS is 6 um in three 2 um fingers, which fit the row pitch;
- the rail's read select switch is 16 um in four fingers;
- the rail's decoupling capacitor is 45 um by 45 um, about 3 pF;
- a kick in the sense-enable chain, a gate of its own timed as the decoder's
  final gate and its first inverter, lifts a 60 fF MIM capacitor on VWLR as
  a read's word line rises, so that it returns about the charge that the row
  and the copy take from the rail.

Run: ``signoff sim signoff/kumiko.toml wlrise --corner ss_cold`` on the design
this record was committed with (the row on the 16 drawn slices), ngspice on
one thread, reltol=1e-4.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - wl_rise_ps, 10 to 90%
     - 105.1
   * - wl_delay_ps, WLEN to the word line's 50% point
     - 537.8
   * - rail_droop_mv
     - 0.19

Before the kick, with the buffers, the 6 um driver, the 16 um switch and the
3 pF capacitor alone, the same bench gave 114.8 ps, 539.2 ps and 17.6 mV.
With the kick's capacitor on VWLD in place of VWLR it gave 83.8 ps, but there
it lifted a read's word line over the rail (the design notes give the
figures), so the kick went to VWLR.

The rise meets the 150 ps budget with 30% to spare, more than the 10% that
the rows' drawing needs (135 ps or less). The row's ``out_of_reach`` key and
its pending row were removed with this record.

Word line rise, attempt 2
==========================

The run of ``signoff sim signoff/kumiko.toml wlrise --corner ss_cold`` with the deck of commit
71ea517 (the row on the 16 drawn slices, 357.8 ps) was copied, and in its cell
netlist the word line driver's pMOS (``XMPU`` of ``kumiko_wldrv``) was set to
4 um and the rail's read select switch (``XMSELR`` of ``kumiko_wlrail``) to
12 um. The copy was run with ngspice on one thread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - wl_rise_ps, 10 to 90%
     - 235.1
   * - rail_droop_mv
     - 23.6

The rise stays over the 150 ps budget.

Recorded runs
=============

These runs back the benches' settings. They are not part of CI. Each names the deck, the
corner and what it printed, and all are schematic simulations.

Free-ringing crystal
--------------------

``tests/cases/free_ringing.sp`` rings the bench crystal alone (motional branch from 200 uA,
C0 3 pF) with the startup bench's integration settings (trapezoidal, 0.5 ns maximum step,
10 us). Its envelope must fall with the time constant 2 Lm/Rm = 254 us, which is 1.565 %
from 6 to 10 us. Run with ``ngspice -b tests/cases/free_ringing.sp``.

.. list-table::
   :header-rows: 1

   * - integration
     - growth from 6 to 10 us
   * - trapezoidal, 0.5 ns
     - -1.48 %
   * - gear, 0.5 ns
     - -39.1 %

The trapezoidal run loses 0.08 % more than the crystal itself over 4 us, which equals about
1.3 ohm of extra loss against the 100 ohm or more of net negative resistance that the core
adds. Gear integration damps the crystal 25 times faster than its own loss, so every crystal
transient uses trapezoidal integration.

Core with its gain removed
--------------------------

In a scratch copy of the project, the emitter sink of ``xo_core`` was replaced by a 500 kohm
rppd, so that the npn13G2 carries almost no current. The startup bench at tt then printed
``growth_pct = -1.69``, against +10.1 % for the working core in the same copy. The sustain
rows therefore tell a dead core from a working one, where the edge count of a crystal left
ringing from 200 uA could not.

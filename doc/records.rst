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

Dipolar deck CPU time and step length
-------------------------------------

The dipolar deck holds 16 amplitudes for 4.2 us each (67.2 us, about 2,700 cycles). We timed it
on the whole circuit at tt with ``signoff sim signoff/xo.toml dipolar --corner tt`` before
fixing its settings.

.. list-table::
   :header-rows: 1

   * - settings
     - CPU time at tt
     - note
   * - trapezoidal, reltol 1e-4, 0.5 ns, stand-in limiter and buffer
     - 4 min 46 s
     - equilibrium 555 uA
   * - trapezoidal, reltol 1e-4, 0.5 ns, whole circuit
     - 67 s for the first 4.2 us
     - about 18 min for the whole run, too slow for CI
   * - trapezoidal, reltol 1e-3, 0.5 ns, whole circuit
     - 8 min 0 s
     - equilibrium 557 uA, 134.9 ppm, 3.32 mW; Rd of the first step within 0.2 ohm of reltol 1e-4
   * - trapezoidal, reltol 1e-3, 1 ns, whole circuit
     - 38 s for the first 4.2 us
     - slower and 1.5 ohm off, not used

The 0.5 ns step stopped at ff_cold (see doc/design_notes.rst), so the deck runs with a 0.25 ns
step. With it the deck took 14 min 28 s to 15 min 46 s of CPU at each of the five corners
(five runs side by side), and every corner reached its equilibrium: 557 uA at tt, 397 uA at
ff_cold, 749 uA at ss_hot. At tt the 0.25 ns step moved the equilibrium from 557.2 to
556.7 uA and the pulling from 134.97 to 135.09 ppm against the 0.5 ns step.

A run of the core alone (ideal 1.2 V rail, tt) with every step held 5 us instead of 2.5 us
moved Rd by less than 1 ohm at every amplitude, with the 0.6 us regulator filter. The doubled
run has not been repeated on the whole circuit with the final 4.2 us steps.

CPU time of the other benches at tt, whole circuit: startup 140 s, clock 45 s, ldo_loop about
260 s, ldo_psrr 3 s, ldo_trim 10 s a run, negres under 2 s.

CI wall time
------------

``.ci/run`` on a clean clone with an empty HOME, eight cores, took 39 minutes: the spec check
29 minutes (the dipolar deck at about 15 minutes a corner is the longest single run) and the
planted regulator fault 10 minutes (ldo_loop at five corners). This is over the 30 minutes
aimed at and within the 120-minute limit. The verdict was SIGNOFF OPEN.

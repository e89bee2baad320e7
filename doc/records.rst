Recorded runs
=============

These runs back the benches' settings. They are not part of CI. Each names the deck, the
corner and what it printed, and whether it ran on the schematic or with the drawn core and
limiter extracted. Every section before "Drawn core and limiter" ran on the schematic.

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
moved Rd by less than 1 ohm at every amplitude, with the 0.6 us regulator filter.

Dipolar steps for the final core
--------------------------------

Once the core's amplitude regulator had its final values, every corner crossed -Rm between
398 and 445 uA, and Rd was flat from 500 uA up. The deck now holds nine amplitudes of
4.2 us each (20, 200, 300, 350, 400, 450, 500, 600 and 1000 uA, 37.8 us), 50 uA apart from
350 to 500 uA and with the 1 mA step of the ``regulator_authority`` row kept. Every hold is
still seven time constants of the 0.6 us regulator filter.

We ran three decks side by side on the whole circuit at tt (final core and regulator, the
limiter of the 600 uA first tail described under Limiter noise), each as its own ngspice
job with one thread, through ``signoff sim`` with a scratch configuration that named the extra
decks. The doubled deck is the nine-step deck with every hold 8.4 us.

.. list-table::
   :header-rows: 1

   * - deck
     - run time
     - equilibrium
     - pulling
     - Rd at 450 uA
     - Rd at 1 mA
   * - 16 steps of 4.2 us (before)
     - 10 min 27 s CPU
     - 428.43 uA
     - 133.73 ppm
     - -10.5 ohm
     - 3.97 ohm
   * - 9 steps of 4.2 us
     - 5 min 58 s wall
     - 428.43 uA
     - 133.73 ppm
     - -10.5 ohm
     - 3.97 ohm
   * - 9 steps of 8.4 us
     - 11 min 48 s wall
     - 428.39 uA
     - 133.73 ppm
     - -10.4 ohm
     - 3.97 ohm

The nine-step deck takes 43 % less time than the sixteen-step one and gives the same
equilibrium. Doubling every hold moved the equilibrium by 0.01 % and Rd next to the crossing
by 0.1 ohm, within the 1 % and 1 ohm allowed.

Regulator error before VDD
--------------------------

The row ``ldo_startup_novdd`` takes the rail's mean from 3.5 to 4 us in the startup bench,
2.5 us after VDDH settles and 1 us before VDD starts. These attempts were made, each run with
``signoff sim signoff/xo.toml startup --corner C`` on the schematic.

.. list-table::
   :header-rows: 1

   * - attempt
     - rail error before VDD
   * - first cut: slow Miller loop with a dead-zone slew boost
     - 7.6 % (ff_cold) to 18.4 % (ss_hot), 11.8 % at tt
   * - loop redesigned (16 uA tail, 9 pF with 30 kohm, 150 pF), first-cut limiter
     - 0.30 to 2.80 % at four corners, 3.80 % at ss_hot
   * - as above with the limiter's 600 uA first tail
     - 3.59 % at ss_hot
   * - tap switches on VREG, 600 uA first tail
     - 2.64 % at ss_hot, 3.32 % at ss_cold, and the run stopped at ff_cold
   * - tap switches on VREG, first-cut limiter
     - 2.94 % at ss_cold, 3.02 % at ss_hot
   * - tap switches on VREG, 300 uA first tail (kept)
     - 2.74 % at ss_hot, 3.30 % at ss_cold

A constant-gm bias of the OTA tail was also proposed. The review emulated it in scratch runs
and rejected it (doc/design_review.rst, L1 to L3): with 1.5 times the tail the error at ss_hot
rose to 4.17 %, and even an ideal constant-gm bias left 2.54 %. References fed from a
rail-independent ramp in a scratch emulation gave 2.05 % at ss_hot but 47 degrees of margin at
ff_cold. The row stayed open at ss_cold on the schematic.

With the core and the limiter extracted, ``signoff run signoff/xo.toml`` gave 2.72 % at
ss_cold and 2.58 % at ss_hot (0.14 to 1.49 % at the other corners), so the row is met. Most
of the change is the core's self-heating, which the schematic turns off and the extracted
netlist keeps (doc/design_notes.rst, Layout): the schematic with ``selft=1`` in the core gave
2.96 % at ss_cold (``signoff sim`` with a scratch configuration, startup, ss_cold). The margin
is small, and feeding the references from VDDH (L7) is still the fix that would widen it.

The regulator's hold and soft start delay the rail at power-up, and with the tap hold at
1 Mohm the error in the window rose to 5.2 % at ss_cold (``signoff sim``, startup, ss_cold, in a
scratch copy). With XRHOLD at 250 kohm and the soft start fed by the kick it is 2.35 % at
ss_cold and 2.62 % at ss_hot (doc/design_notes.rst, Regulator, and VDDH dip and slow ramp
below).

Limiter noise
-------------

``make limiter_noise`` (``noise/limiter.toml``, ``bleu_quartz/injection.py``) puts a 10 mV,
100 kHz sine in series with one bias resistor at a time, between the resistor and the gate it
biases, with the dipolar source held at the corner's equilibrium current. The rising edges of
clk_out over 0.5 to 10.5 us are fitted against a run without the tone, which gives the
conversion K in rad/V. Each resistor's share is K^2 e^2 / 2 with e its .noise density at the
gate. The pairs' own noise at 100 kHz, referred to each pair's input, takes the conversion of
the resistor on the same gate. The pairs' noise near 40 MHz, referred to the base, counts as
e^2 / A^2 with A the base amplitude. Half of an additive noise's power is phase noise and it
falls in both sidebands, so this is 3 dB above the e^2 / (2 A^2) that the first review used.
A tone on the shared bias node reaches both gates as common mode, so every tone goes into one
resistor of a pair.

Final circuit (300 uA first tail), schematic:

.. list-table::
   :header-rows: 1

   * - source
     - tt, 428 uA
     - ss_hot, 425 uA
   * - base amplitude
     - 91.8 mV
     - 84.5 mV
   * - XRIN (25 kohm): K, density, share
     - 0.90 rad/V, 20.1 nV/rtHz, -157.8 dBc/Hz
     - 0.45 rad/V, 23.0 nV/rtHz, -162.5 dBc/Hz
   * - XR2P (10 kohm)
     - 1.40 rad/V, 12.8 nV/rtHz, -157.9 dBc/Hz
     - 1.31 rad/V, 14.7 nV/rtHz, -157.3 dBc/Hz
   * - XR2N (10 kohm)
     - -1.39 rad/V, 12.8 nV/rtHz, -158.0 dBc/Hz
     - -1.31 rad/V, 14.7 nV/rtHz, -157.3 dBc/Hz
   * - first pair at 100 kHz
     - 10.2 nV/rtHz, -163.7 dBc/Hz
     - 11.8 nV/rtHz, -168.3 dBc/Hz
   * - second pair at 100 kHz
     - 13.4 nV/rtHz, -157.5 dBc/Hz
     - 15.5 nV/rtHz, -156.8 dBc/Hz
   * - pairs near 40 MHz
     - 4.23 nV/rtHz, -146.7 dBc/Hz
     - 5.10 nV/rtHz, -144.4 dBc/Hz
   * - limiter total
     - -145.5 dBc/Hz
     - -143.7 dBc/Hz

The standard error of each conversion was 0.003 to 0.009 rad/V. The total misses the
-150 dBc/Hz aimed at by 4.5 dB at tt and 6.3 dB at ss_hot, and the pairs' noise near 40 MHz is
the largest term. It falls only with more first-pair current, and that current's reference
hangs on VREG. The attempts, all with the same method:

.. list-table::
   :header-rows: 1

   * - limiter
     - motional current
     - total at tt
   * - first pair at 200 uA, input bias 100 kohm, second bias 20 kohm
     - 560 uA
     - -144.0 dBc/Hz
   * - first pair at 400 uA, input bias 25 kohm with 2 pF, second bias 10 kohm
     - 560 uA
     - -146.7 dBc/Hz
   * - first pair at 600 uA, input bias 25 kohm with 3 pF, second bias 10 kohm
     - 560 uA
     - -148.2 dBc/Hz (-148.1 at ss_hot, 750 uA)
   * - as above
     - 428 uA
     - -146.4 dBc/Hz
   * - first cut's first pair (100 uA) with the final bias networks
     - 428 uA
     - -141.4 dBc/Hz
   * - final, first pair at 300 uA
     - 428 uA
     - -145.5 dBc/Hz

The 600 uA first tail was not kept because the power-up run stopped at ff_cold with it (see
doc/design_notes.rst). The core's equilibrium fell from 560 to 428 uA in the same change
that gave the regulator its authority at 1 mA, which raised the total with the 600 uA tail
from -148.2 to -146.4 dBc/Hz.

Crossings of the ranges
-----------------------

``make crossings`` ran the shortest benches (negres, clock, ldo_trim, ldo_loop, startup) once
on the final schematic at the crossings of the specification's ranges. Slow and cold is the
sign-off corner ss_cold. The other three are ff_hot_low (ff, bcs passives and HBT, 85 C, VDD
1.08 V, VDDH 2.97 V), ss_bcs_hot (ss devices with bcs passives and HBT, 1.08 and 2.97 V, 85 C)
and ff_wcs_cold (ff devices with wcs passives and HBT, 1.32 and 3.63 V, -40 C).

.. list-table::
   :header-rows: 1

   * - figure
     - ff_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
   * - negres Rd
     - -254 ohm
     - -224 ohm
     - -262 ohm
   * - clock rise, fall, duty
     - 103 ps, 112 ps, 49.9 %
     - 154 ps, 156 ps, 49.4 %
     - 70 ps, 73 ps, 49.8 %
   * - ldo_trim error
     - 0.60 %
     - 0.62 %
     - 0.65 %
   * - ldo_loop start crossover, margin
     - 1.19 MHz, 75.5 deg
     - 0.92 MHz, 79.2 deg
     - 2.61 MHz, 52.6 deg
   * - ldo_loop settled crossover, margin
     - 0.89 MHz, 75.2 deg
     - 0.87 MHz, 77.6 deg
     - 1.54 MHz, 71.0 deg
   * - startup edges, growth
     - 40, +7.8 %
     - 40, +6.2 %
     - 40, +10.5 %
   * - startup rail error at the end, before VDD, peak
     - 0.59 %, 1.83 %, 1.24 V
     - 0.58 %, 0.68 %, 1.22 V
     - 0.64 %, 1.05 %, 1.30 V

Every row of these benches is met at the three crossings. ff_wcs_cold has the least phase
margin, as ff_cold does among the sign-off corners.

CPU time of the other benches at tt, whole circuit, measured on the first cut: startup 140 s,
clock 45 s, ldo_loop about 260 s, ldo_psrr 3 s, ldo_trim 10 s a run, negres under 2 s.

Drawn core and limiter
----------------------

``layout/xo_core.py`` and ``layout/xo_limiter.py`` draw the blocks on the kit's PCells
(``make layout``). Both pass the kit's DRC deck and signoff's LVS, and signoff extracts their
capacitance with Magic. The core is 442 by 154 um (67,954 um2), with C1 and C2 as two rows of
four 70.71 um cap_cmim units and the emitter bus between them, and a Metal1 shield on vss
under the C1 row. The limiter is 231 by 83 um (19,119 um2), with each pair in a dummy, A, B, B,
A, dummy row and the loads nested around one centre.

The wiring capacitance that extraction added, summed over each node's entries in the
extracted netlists:

.. list-table::
   :header-rows: 1

   * - node
     - extracted
     - estimate it replaced
     - main parts
   * - base (xtal), in the core
     - 74.3 fF
     - 40 fF
     - 46.0 fF to emit, 25.4 fF to vss
   * - base (in), at the limiter's input
     - 26.5 fF
     - none
     - the bottom plate of XCIN
   * - emitter (emit)
     - 365.8 fF
     - 40 fF
     - 314 fF to vss, of which about 60 fF is the shield, and 46.0 fF to xtal
   * - detector input (gdet)
     - 6.7 fF
     - 10 fF
     - 5.3 fF to vss
   * - outp, outn
     - 9.3 fF, 9.6 fF
     - 20 fF each
     - 33.8 um each on Metal3, Metal2 and Metal3

The xtal to emit coupling is 0.15 % of C1 and the emitter's extra capacitance 1.2 % of C2.

Each row at its worst corner, on the schematic and with the drawn blocks extracted. The
schematic figures of the whole circuit are those of the corners' sign-off run (schematic
with estimated wire loads). The block configurations were run on the schematic with
``signoff sim ... --schematic`` at commit 527ffe6, with the estimated wire loads, and on the
extraction by ``signoff run signoff/xo_core.toml`` and ``signoff/xo_limiter.toml``.

.. list-table::
   :header-rows: 1

   * - row (bench)
     - limit
     - schematic
     - extracted
   * - core_rd_small_signal (core_negres)
     - at most -125 ohm
     - -157.5 ohm (ss_hot)
     - -152.2 ohm (ss_hot)
   * - core_regulator_authority (core_step)
     - at least 0 ohm
     - +2.38 ohm (ff_hot)
     - +2.70 ohm (ff_hot)
   * - limiter_duty_cycle (limiter_duty)
     - 45 to 55 %
     - 48.86 % (ss_cold)
     - 48.76 % (ff_cold)
   * - limiter_duty_mismatch (limiter_duty, 30 samples at tt)
     - 45 to 55 %
     - not run
     - 48.72 to 49.28 %
   * - rd_small_signal (negres)
     - at most -125 ohm
     - -158 ohm (ss_hot)
     - -151.0 ohm (ss_hot)
   * - motional_current (dipolar)
     - 200 to 1000 uA
     - 410 uA (ff_hot) to 445 uA (ss_cold)
     - 385 uA (ff_hot) to 410 uA (ss_cold)
   * - regulator_authority (dipolar)
     - at least 0 ohm
     - +2.4 ohm (ff_hot)
     - +2.66 ohm (ff_hot)
   * - frequency goals (dipolar)
     - within 25 ppm of tt
     - +11.9 ppm (ff_cold), -10.0 ppm (ss_hot)
     - +11.4 ppm (ff_hot), -9.7 ppm (ss_hot)
   * - duty_cycle_mismatch (clock, 30 samples at tt)
     - 45 to 55 %
     - 49.3 to 49.8 %
     - 49.3 to 49.9 %
   * - ldo_phase_margin (ldo_loop)
     - at least 50 deg
     - 54.3 deg (ff_cold)
     - 53.7 deg (ff_cold)
   * - ldo_startup_novdd (startup)
     - at most 3 %
     - 3.30 % (ss_cold)
     - 2.72 % (ss_cold)

No row moved by more than its margin allows. The largest move is Rd at small signal, 6 to
7 ohm at ss_hot of the 33 ohm margin. It is not wiring: the extracted devices alone, with
every wiring capacitor removed and ``selft=0`` added back, gave -259.0 ohm at tt against
-260.1 ohm on the schematic, while the schematic with self-heating on gave -247.2 ohm
(doc/design_notes.rst, Layout). The motional current fell by about 6 %, and the regulator's
authority at 1 mA grew slightly.

The planted layout fault (``tests/faults/core_shield_on_gdet.patch``) straps the C1 shield to
gdet. LVS still matches, the extraction then puts 0.75 pF to vss and 0.19 pF to emit on gdet,
and core_step printed -10.1 ohm at ff_hot and -18.2 ohm at tt against +2.7 and +4.4 ohm without
it (``signoff sim signoff/xo_core.toml core_step`` in a patched copy), so
``core_regulator_authority`` fails.

CPU time grows with the extraction, because Magic reports every finger as its own transistor
(78 in the limiter against 8 lines in the schematic, 12 for the core's sink). The clock bench
at tt took 51 s a run on the schematic, 78 s with the limiter extracted and 103 s with both
blocks extracted (31 runs each, ``/usr/bin/time signoff sim signoff/xo.toml clock --corner
tt``, three such commands side by side). core_step took 49 s on the schematic and 65 s
extracted. The spec check of ``signoff run signoff/xo.toml`` took 2234 s against 15.6 minutes
on the schematic, with dipolar at 13 to 20 minutes a corner and ldo_loop at 12 to 19 minutes.
``make limiter_noise`` (noise/limiter.toml) still simulates the schematic blocks and was not
run again. ``make crossings`` now simulates the extracted blocks, but its figures above come
from the schematic.

Merged fingers
--------------

Magic reports every finger as its own transistor, 13 in the core and 78 in the limiter.
``make extracted`` merges each group of fingers with the same model, gate, bulk, length, finger
width and pair of drain and source nets into one instance (``bleu_quartz/merge_fingers.py``),
which leaves 2 instances in the core and 10 in the limiter, the limiter's eight and its shorted
dummies in two widths. The configurations simulate the form with m copies of one finger
(``--copies``), for the reason below. Every capacitor of Magic's netlist is kept, 268 with 708.7 fF in the core
and 173 with 325.8 fF in the limiter, and signoff matches both merged netlists to the schematics.

The kit's MOS subcircuits hand a non-zero as, ad, ps and pd to PSP unchanged, as totals over
the fingers, so the merged instance carries their sums, each finger's drain side added to the
drain. Only when as is zero does the subcircuit work the junctions out from w and ng, which the
merge repeats for such a finger. In a bias-point and 40 MHz comparison of the sink and of a
first-stage pair, the merged instance had the currents and junction capacitance of its fingers,
but less gate capacitance. The PSP cards set the outer fringe capacitance to cfrw = 2e-16/ng,
so an instance of ng fingers keeps 1/ng of the 0.2 fF/um of fringe on each side of the gate
that its fingers carried one by one. The sink loses 22 fF from gate to emitter and 22 fF to
vss, and each first-stage transistor 15 fF on each side. With every group written as m copies
of one finger instead (``--copies``), the netlists gave Magic's figures again: -151.03 ohm for
negres and -152.21 ohm for core_negres at ss_hot, and 2.725 % for ldo_startup_novdd at ss_cold.

Each run below is ``signoff sim CONFIG BENCH --corner C --samples 0 -j 1`` at commit 653f52a,
once on Magic's netlists and once on the first form, one instance with ng fingers a group, two
runs at a time with other jobs on the machine. CPU is user and system time from ``/usr/bin/time``. The
figures left out of the table (edges, rail peaks, and rail errors at the end of startup and
power_order) moved by under 1 % of their margins.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - row
     - Magic
     - ng instances
     - CPU, Magic
     - CPU, ng instances
   * - core_negres
     - tt
     - core_rd_small_signal (ohm)
     - -243.33
     - -245.91
     - 6 s
     - 6 s
   * - core_negres
     - ss_hot
     - core_rd_small_signal (ohm)
     - -152.21
     - -153.08
     - 5 s
     - 6 s
   * - core_step
     - tt
     - core_regulator_authority (ohm)
     - +4.351
     - +4.353
     - 69 s
     - 72 s
   * - core_step
     - ff_hot
     - core_regulator_authority (ohm)
     - +2.699
     - +2.671
     - 83 s
     - 90 s
   * - limiter_duty
     - tt
     - limiter_duty_cycle (%)
     - 48.889
     - 48.907
     - 73 s
     - 58 s
   * - limiter_duty
     - ff_cold
     - limiter_duty_cycle (%)
     - 48.763
     - 48.831
     - 74 s
     - 65 s
   * - negres
     - tt
     - rd_small_signal (ohm)
     - -240.64
     - -245.67
     - 5 s
     - 6 s
   * - negres
     - ss_hot
     - rd_small_signal (ohm)
     - -151.03
     - -152.91
     - 6 s
     - 5 s
   * - clock
     - tt
     - rise_time, fall_time (ps)
     - 102.91, 102.57
     - 102.81, 102.65
     - 94 s
     - 83 s
   * - clock
     - tt
     - duty_cycle (%)
     - 49.526
     - 49.508
     - 94 s
     - 83 s
   * - clock
     - ss_hot
     - rise_time, fall_time (ps)
     - 157.73, 160.18
     - 157.52, 160.21
     - 91 s
     - 87 s
   * - clock
     - ff_cold
     - duty_cycle (%)
     - 49.355
     - 49.350
     - 124 s
     - 99 s
   * - startup
     - tt
     - sustain (%)
     - 8.075
     - 8.136
     - 251 s
     - 193 s
   * - startup
     - tt
     - ldo_startup_novdd (%)
     - 0.137
     - 0.121
     - 251 s
     - 193 s
   * - startup
     - ss_cold
     - sustain (%)
     - 8.903
     - 9.052
     - 277 s
     - 190 s
   * - startup
     - ss_cold
     - ldo_startup_novdd (%)
     - 2.724
     - 2.570
     - 277 s
     - 190 s
   * - startup
     - ss_hot
     - sustain (%)
     - 5.221
     - 5.305
     - 270 s
     - 168 s
   * - startup
     - ss_hot
     - ldo_startup_novdd (%)
     - 2.584
     - 2.536
     - 270 s
     - 168 s
   * - power_order
     - tt
     - power_order_sustain (%)
     - 8.627
     - 8.816
     - 335 s
     - 227 s
   * - power_order
     - ss_cold
     - power_order_peak (V)
     - 1.3965
     - 1.3965
     - 308 s
     - 217 s
   * - power_order
     - ss_cold
     - power_order_sustain (%)
     - 9.483
     - 9.635
     - 308 s
     - 217 s
   * - ldo_psrr
     - tt
     - rail_rejection (dB)
     - 32.42
     - 32.28
     - 6 s
     - 5 s
   * - ldo_psrr
     - ss_hot
     - rail_rejection (dB)
     - 27.82
     - 27.70
     - 5 s
     - 5 s
   * - ldo_trim
     - tt
     - ldo_trim (%)
     - 0.624
     - 0.624
     - 30 s
     - 22 s
   * - ldo_trim
     - ss_hot
     - ldo_trim (%)
     - 0.852
     - 0.852
     - 36 s
     - 28 s

Only ``ldo_startup_novdd`` moved by more than a tenth of its margin: by 0.154 % at ss_cold,
56 % of the margin, and by 0.047 % at ss_hot, 11 %, both away from the limit. That form was
therefore not used. With the core
merged and the limiter as copies it read 2.596 % at ss_cold, and with the limiter merged and
the core as copies 2.699 %. Most of the move is therefore the sink's lost fringe from gate to
emitter, which passes part of the emitter's 40 MHz swing to the filtered sink gate. The 20 runs
took 2149 s of CPU on Magic's netlists and 1633 s merged, with the whole-circuit transients
(startup, power_order) 23 to 38 % shorter. core_step, where the regulator and the limiter's
schematic dominate, did not get faster.

Written as m copies of one finger, each group keeps the fringe of its fingers, and the kit
scales an instance's mismatch by the square root of w l m, as it does for the fingers. On that
form the same benches gave Magic's figures again: -151.03 ohm for negres and -152.21 ohm for
core_negres at ss_hot, -243.33 ohm for core_negres at tt, 2.725 % for ldo_startup_novdd at
ss_cold (2.724 % on Magic's), and 48.889 and 48.763 % for limiter_duty at tt and ff_cold,
equal to Magic's to the last digit (the old limiter deck, commit e789de6). The CPU saving is
that of the first form.

The planted faults now rebuild the merged netlist with ``make layout extracted``. In a patched
copy, ``core_shield_on_gdet`` gave -18.29 ohm for core_step at tt (-18.2 ohm on Magic's
netlist), and ``core_reference_narrow`` gave -99.97 ohm for negres at tt, so both are still
caught.

Shorter benches
---------------

Each bench that was made faster ran once in its old form and once in its new form, at tt and
at the corner where its row has the least margin. The old form is the deck of commit 653f52a
(``signoff sim`` with a scratch configuration that names it), the new form the deck as
committed, both on the merged netlists unless the column says Magic's. CPU is user and system
time from ``/usr/bin/time``, with four to eight jobs on the machine. The changes:

- ldo_loop: the settled load is held at the corner's own equilibrium (see below), and twelve
  tones from 400 kHz to 4 MHz share one 5 us window, read once with the window's mean and slope
  removed, in place of twelve tones from 50 kHz in two 48 us runs subtracted.
- clock and limiter_duty: four cycles from 0.8 us in place of eight from 1.2 us, so 0.975 us in
  place of 1.5 us. limiter_duty also runs at reltol 1e-3, since it reads only zero crossings.
- dipolar: the 20 and 200 uA steps are gone, so 300 uA is the first step and carries the
  regulator out of the operating point. No row read them.
- ldo_trim: the codes are searched outwards from code 4 until the best has a worse neighbour on
  each side, 13 operating points in place of 24 at tt.
- power_order: reltol 1e-3, as in the free-ringing check, in place of 1e-4, with the KLU
  solver.

The new-form column below ran with the KLU solver in every transient deck. The clean-clone CI
run of commit 228bdbf then failed with it: the operating point failed through the transient
fallback in the clock bench at ss_hot and in three of its mismatch samples, in core_step at
ff_hot and in the model's core run at tt, and startup at reltol 1e-3 stopped at ff_cold with
'timestep too small' in the core npn13G2. Each of those runs passed again on Sparse (startup at
reltol 1e-4), with the clock's figures within 0.4 ps and 0.01 % of the KLU column, so every
deck but power_order is back on Sparse, and startup is unchanged. power_order starts from uic,
needs no operating point, and ran every corner with KLU at reltol 1e-3, while on Sparse at
reltol 1e-4 it stopped at ff_cold at 8 us. ldo_trim had already shown four transient fallbacks
at ss_cold with KLU.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figure
     - old form
     - new form
     - CPU old, new
   * - ldo_loop, tt
     - start margin, settled margin (deg), settled crossover
     - 67.71, 66.55 at 450 uA, 1.313 MHz (Magic's)
     - 67.71, 71.93 at 390.6 uA, 1.021 MHz
     - 1252 s (Magic's), 197 s
   * - ldo_loop, ff_cold
     - start margin, settled margin (deg), settled crossover
     - 53.74, 57.63 at 450 uA, 2.118 MHz (Magic's)
     - 53.74, 65.12 at 396.1 uA, 1.476 MHz
     - 1516 s (Magic's), 239 s
   * - clock, tt
     - rise, fall (ps), duty (%)
     - 102.91, 102.57, 49.526 (Magic's)
     - 102.87, 102.88, 49.515
     - 94 s (Magic's), 33 s
   * - clock, ss_hot
     - rise, fall (ps), duty (%)
     - 157.73, 160.18, 49.454 (Magic's)
     - 157.69, 159.80, 49.440
     - 91 s (Magic's), 31 s
   * - clock, ff_cold
     - duty (%)
     - 49.355 (Magic's)
     - 49.312
     - 124 s (Magic's), 34 s
   * - limiter_duty, tt
     - duty (%)
     - 48.889
     - 48.875
     - 56 s, 23 s
   * - limiter_duty, ff_cold
     - duty (%)
     - 48.763
     - 48.648
     - 55 s, 25 s
   * - dipolar, tt
     - equilibrium (uA), pulling (ppm), power (mW), Rd at 1 mA (ohm)
     - 396.50, 132.85, 3.7895, 4.2316
     - 396.50, 132.85, 3.7895, 4.2315
     - 707 s, 451 s
   * - dipolar, ff_hot
     - equilibrium (uA), pulling (ppm), power (mW), Rd at 1 mA (ohm)
     - 384.63, 144.24, 4.8306, 2.6579
     - 384.63, 144.24, 4.8305, 2.6575
     - 813 s, 403 s
   * - ldo_trim, tt
     - error after trim (%), best codes
     - 0.62428, 6 4 1
     - 0.62428, 6 4 1
     - 22 s, 16 s
   * - ldo_trim, ss_hot
     - error after trim (%), best codes
     - 0.85176, 6 4 1
     - 0.85176, 6 4 1
     - 30 s, 19 s
   * - power_order, tt
     - growth (%), rail error (%), rail peak (V)
     - 8.594, 0.628, 1.2662
     - 8.604, 0.628, 1.2662
     - 233 s, 97 s
   * - power_order, ss_cold
     - growth (%), rail error (%), rail peak (V)
     - 9.481, 0.680, 1.3965
     - 9.422, 0.680, 1.3965
     - 227 s, 91 s
   * - model, tt
     - model_agreement (%), equilibrium (uA), L(100 kHz) (dBc/Hz)
     - 1.9446, 397.35, -143.39
     - 1.9446, 397.35, -143.52
     - 589 s, 456 s
   * - model, ss_cold
     - model_agreement (%), equilibrium (uA), L(100 kHz) (dBc/Hz)
     - 2.8189, 409.71, -144.36
     - 2.8194, 409.71, -144.35
     - 685 s, 472 s

The power_order old form above already ran with KLU, which by itself moved nothing there: the
clock at tt gave 102.96 and 102.86 ps and 49.501 % with KLU against 102.97, 102.86 ps and
49.500 % with Sparse, for 37 s against 46 s. No figure moved by a tenth of its margin. The
largest moves against that bound are the limiter's duty at ff_cold (0.115 % of 0.376 %), the
model's phase noise at tt (0.13 dB, from the limiter tones' fit on the KLU transient, which the
deck no longer uses), and the settled margins of ldo_loop, which measure another state
on purpose. Measured at 450 uA,
the new tone window gave 67.83 degrees at tt and 58.00 degrees at ff_cold against 66.55 and
57.63 degrees from the old deck (Magic's netlist), and the row's figure, the start margin at
ff_cold, did not move. The clock's window comes from the old deck's own waveforms at tt,
ss_hot and ff_cold: from 0.8 us on the duty over four cycles stayed within 0.05 % of its value
from 1.2 us, and the edges within 0.3 ps. From 0.6 us it drifted by up to 0.12 %.

A dipolar deck with a 0.5 ns step stopped at ff_cold with 'timestep too small' in the
detector's npn13G2 at 2.2 us, as the first cut's did, so the 0.25 ns step stays. The clock
deck at reltol 1e-3 read its edges 9 to 18 ps slow and stays at 1e-4.

Two more decks were shortened after the CI run of 17fcdd9, each run standalone in both forms at
every corner with six to eight jobs on the machine (old figures from that CI run):

- dipolar (commit e221a7d): the 300 and 1000 uA steps keep their 4.2 us holds, the 350, 400 and
  450 uA steps hold 3 us, the 500 and 600 uA steps, which no row read, are gone, so the
  transient ends at 17.4 us in place of 29.4 us; it runs on KLU at reltol 1e-3 with the
  trapezoidal method. Sparse on the new deck gave the same figures at tt (power 3.7897 mW).
- startup (commit e221a7d): KLU and the trapezoidal method, at reltol 1e-4 as before. It starts
  from uic, so it needs no operating point, the step at which KLU failed elsewhere.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figure
     - old form (CI run of 17fcdd9)
     - new form
     - CPU old, new
   * - dipolar, tt
     - equilibrium (uA), pulling (ppm), power (mW), Rd at 1 mA (ohm)
     - 396.50, 132.85, 3.7895, 4.2316
     - 396.58, 132.85, 3.7896, 4.258
     - 525 s (standalone, Sparse), 241 to 256 s a corner
   * - dipolar, ff_hot
     - same
     - 384.63, 144.24, 4.8306, 2.6579
     - 384.73, 144.24, 4.83, 2.6548
     -
   * - dipolar, ss_hot
     - equilibrium (uA), pulling (ppm)
     - 391.1, 123.16
     - 391.32, 123.16
     -
   * - dipolar, ss_cold
     - equilibrium (uA), Rd at 1 mA (ohm)
     - 410.12, (not kept)
     - 410.04, 3.6395
     -
   * - dipolar, ff_cold
     - Rd at 1 mA (ohm)
     - 5.1767
     - 5.1861
     -
   * - startup, tt
     - growth (%), rail error (%), rail peak (V)
     - 8.035, 0.62075, 1.2170
     - 8.150, 0.62075, 1.2170
     - 178 s, 162 s
   * - startup, ss_cold
     - growth (%), rail error (%), rail peak (V)
     - 8.829, 0.66875, 1.2625
     - 8.915, 0.66817, 1.2625
     - 155 to 174 s a corner (new)
   * - startup, ss_hot
     - growth (%), rail error without VDD (%)
     - 5.2083, 2.7223
     - 5.2047, 2.7223
     -
   * - startup, ff_hot and ff_cold
     - growth (%)
     - 7.170, 10.045
     - 7.162, 10.096
     -

The largest moves against a tenth of the row's margin: Rd at 1 mA at tt by 0.026 ohm of 4.23
(regulator_authority, min 0), the equilibrium at ss_hot by 0.2 uA of 191 uA
(motional_current), and the growth at tt by 0.115 % of 8.0 % (sustain, min 0). None reaches a
tenth. The old equilibria at ss_hot and ss_cold are the CI run's figures to 0.1 uA.

Tried and not taken:

- ldo_loop on KLU: 200 s against 284 s at tt, with the row's figure (start margin) equal, but
  the settled margin at ss_cold came to 69.80 degrees against 66.43 on Sparse, a move of more
  than a tenth of its margin whose cause was not found (tt 71.24 against 71.37, ff_cold 63.81
  against 63.54, ss_hot 67.87 against 67.89, ff_hot 71.53 against 71.79), so it stays on
  Sparse.
- clock with the trapezoidal method: 47 s against 43 s, rise 103.89 against 102.98 ps at tt.
- clock with tmax 400 ps or 1 ns: 45 to 54 s, no faster.
- clock at reltol 1e-3 to 0.78 us, then reltol 1e-4 set by ``option`` and the run resumed: the
  tighter tolerance did not take effect (rise 111.8 ps at tt against 103.0 ps).
- the model's core run on KLU: its operating point failed at tt through dynamic gmin, true
  gmin, source stepping and the transient fallback; on Sparse it passes.

The model's check run went to KLU in commit c1bb3a0, whose old and new figures were not run
side by side then. The CI run of e221a7d showed that it had moved the model's figures, so they
were run at the corners below, standalone (``signoff sim signoff/xo.toml model --corner C``,
four to nine jobs on the machine). First-pair conversion K1 (rad/V), the fit's own error on it,
and the row's figure L(100 kHz) (dBc/Hz):

.. list-table::
   :header-rows: 1

   * - corner
     - Sparse, reltol 1e-3 (17fcdd9)
     - KLU, reltol 1e-3 (c1bb3a0 to e221a7d)
     - KLU, reltol 1e-4
     - Sparse, reltol 1e-4 (new form)
   * - tt
     - 0.837 (0.042), -143.46
     - 1.394 (0.038), -143.23
     - 0.707 (0.0025), -143.51
     - 0.712 (0.0025), -143.50
   * - ss_hot (the row's worst)
     - 0.404 (0.013), -142.17
     - 0.574 (0.013), -142.15
     - 0.415 (0.0008), -142.15
     - 0.412 (0.0008), -142.15
   * - ff_hot
     - 1.019 (0.073), -142.86
     - 1.427 (0.058), -142.52
     - operating point failed
     - 1.513 (0.0031), -142.58
   * - ff_cold
     - 1.705 (0.070), -144.68
     - 1.578 (0.065), -144.7
     - 1.377 (0.0013), -144.83
     - 1.371 (0.0012), -144.84
   * - ss_cold
     - 0.741 (0.016), -144.3
     - 1.077 (0.013), -144.2
     - 0.696 (0.0020), -144.35
     - 0.711 (0.0019), -144.34

The 17fcdd9 column is that CI run's figures, and the same deck run standalone at tt, ss_hot and
ff_hot gave them again to the last digit printed; the KLU 1e-3 column is the CI run of
e221a7d. At reltol 1e-3 the conversion follows the solver by up to 67 % while the fit's error
stays near 0.04 rad/V: the edges carry the solver's own timing error, which the fit takes for
signal. At reltol 1e-4 the two solvers agree within 2 % and the fit's error falls about
twentyfold, so the check run now runs at 1e-4. KLU's operating point failed at ff_hot there,
so it runs on Sparse. The limiter's share at the offset moves by up to 1.6 dB (ff_hot, -150.95
to -149.40) and the total by at most 0.28 dB (ff_hot, -142.86 to -142.58); at ss_hot, the row's
worst corner, by 0.02 dB. The model bench's CPU rose from 455 to 470 s a corner (KLU, 1e-3)
and 529 to 548 s (Sparse, 1e-3) to 774 to 1033 s (Sparse, 1e-4), with the machine shared.

Cheaper forms of the check transient were then run on the deck that the CI run of 42cbf24
wrote (``ngspice -b`` on a copy of its check.sp, changed only where the column says; seven
jobs on the machine). CPU is the check run alone; K1 and K2 are the two pairs' conversions
(rad/V), with the fit's own error on K1:

.. list-table::
   :header-rows: 1

   * - form
     - CPU at tt
     - K1 at tt (error), K2
     - other corners
   * - Sparse, trap, 1e-4 (the deck)
     - 481 s
     - 0.7115 (0.0025), 1.432
     - K1 0.4123 ss_hot, 1.513 ff_hot, 1.371 ff_cold, 0.7105 ss_cold
   * - Sparse, gear, 1e-4
     - 606 s
     - 0.6937 (0.0008), 1.435
     - not run
   * - Sparse, trap, 1e-4, 0.5 ns step
     - 434 s
     - 0.6692 (0.0018), 1.439; Rd -24.67 against -24.51 ohm
     - not run
   * - KLU, trap, 1e-4
     - 343 s
     - 0.7071 (0.0025), 1.430
     - operating point failed at ff_hot
   * - KLU, trap, 2e-4
     - 284 s
     - 0.6884 (0.0051), 1.434
     - K1 0.4198 ss_hot, 1.350 ff_cold, 0.6952 ss_cold; operating point failed at ff_hot
   * - KLU, trap, 3e-4
     - 268 s
     - 0.6983 (0.0040), 1.434
     - K1 0.4112 ss_hot, 1.494 ff_hot, 1.257 (0.014) ff_cold, 0.7025 ss_cold
   * - Sparse, trap, 3e-4
     - 369 s
     - 0.7017 (0.0044), 1.437
     - K1 0.4325 ss_hot, 1.573 ff_hot
   * - Sparse, trap, 1e-3 (17fcdd9)
     - 263 s
     - 0.8370 (0.042), 1.421
     -
   * - KLU, trap, 1e-3 (c1bb3a0 to e221a7d)
     - 183 s
     - 1.3937 (0.038), 1.308
     -

KLU's operating point fails at ff_hot at 1e-4 and 2e-4 and passes at 3e-4 and 1e-3, so no
KLU form was taken: a design change could move it either way. At 3e-4 K1 moves by up to 8 %
(ff_cold, KLU) and 5 % (ss_hot, Sparse) from the deck's figure, and a 0.5 ns step moves Rd and
K1 at tt. The 1e-3 rows were also read with a cubic crossing through the four samples around
each edge in place of the straight line: K1 came to 0.899 (Sparse) and 1.345 (KLU), so the error
at 1e-3 lies in the solution, not in how the edges are read from it.

After the CI run of b2543a4 the clock and limiter_duty windows were moved earlier once more.
On the waveforms that the decks wrote (the clock bench's clock.data, and limiter_duty with a
wrdata line added in a scratch copy), the figures were read again from an earlier start with the
decks' own measures, written out in Python: from 0.6 us the clock's duty over four cycles moved
by at most 0.17 % and its edges by at most 1.1 ps against the reading from 0.8 us (tt and
ff_cold with their 30 mismatch samples each on Sparse, and ss_hot with the 22 of its samples
that the KLU run below completed). limiter_duty's output settles later: from 0.6 us
its duty moved by up to 0.43 % (ff_cold, a mismatch sample), more than a tenth of the
mismatch row's margin (0.32 %), and from 0.7 us by at most 0.14 %. So clk_out is now read from
0.6 us and the transient ends at 0.775 us, and limiter_duty is read from 0.7 us and ends at
0.875 us. Each new deck then ran against the old one (``signoff sim`` at the corner, which also
runs its 30 mismatch samples there; one configuration at a time, eight jobs, nothing else of
ours on the machine). CPU is the whole ``signoff sim`` command, 31 runs:

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figure
     - old form (0.975 us)
     - new form
     - largest move over the 31 runs
     - CPU old, new
   * - clock, tt
     - rise, fall (ps), duty (%)
     - 102.98, 102.93, 49.517
     - 102.82, 102.87, 49.423
     - 0.72 ps, 0.29 ps, 0.15 %
     - 1506 s, 1057 s
   * - clock, ss_hot (edges' worst)
     - rise, fall (ps), duty (%)
     - 157.70, 160.16, 49.440
     - 157.01, 160.12, 49.394
     - 0.97 ps, 0.43 ps, 0.09 %
     - 1415 s, 1179 s
   * - clock, ff_cold (duty's worst)
     - rise, fall (ps), duty (%); worst mismatch duty
     - 68.13, 71.41, 49.312; 49.066
     - 68.06, 71.32, 49.235; 49.051
     - 0.26 ps, 0.21 ps, 0.17 %
     - 1723 s, 1418 s
   * - limiter_duty, tt
     - duty (%); worst mismatch duty
     - 48.875; 48.674
     - 48.793; 48.604
     - 0.12 %
     - 636 s, 519 s
   * - limiter_duty, ff_cold (worst)
     - duty (%); worst mismatch duty
     - 48.649; 48.224
     - 48.608; 48.288
     - 0.14 %
     - 653 s, 686 s

No figure moved by a tenth of its row's margin (4.0 ps for the fall at ss_hot, 0.41 % for
the clock's duty, 0.32 % for the limiter's). The clock's CPU fell by 17 to 30 %. limiter_duty's
fell by 18 % at tt and rose by 5 % at ff_cold, which lies within the spread between runs.

Tried and not taken at the same time: KLU with ``rshunt=1e12`` (a 1 Tohm resistor from every
node to ground, which draws at most 3.6 pA). Without it KLU's operating point had failed in
several decks (above). With it the clock's operating point still failed in 8 of the 30
mismatch samples at ss_hot, at singular PSP noise nodes and the regulator's gate. The model's
check transient at tt ran in 348 s against 481 s on Sparse and gave the same Rd (-24.514
against -24.511 ohm), but the first pair's conversion came to 0.666 rad/V against 0.712
(0.6605+0.0834j against 0.7078+0.0731j), and at ff_hot to 1.443 against 1.512: a move of 5 to
7 %, far beyond the fit's own error (0.0025). The core run at tt took 228 s against 257 s on
Sparse. KLU's noise analysis is not supported in ngspice 45, so the check's noise runs would
have stayed on Sparse in a deck of their own.

Regulator loop at the equilibrium
---------------------------------

ldo_loop now holds the motional current where Rd is 5 ohm under -Rm, which its
``equilibrium_drive`` finds in the same transient (benches/board.inc), and it refuses a hold
whose Rd lies above -Rm. The table gives, from the clean-clone CI run of commit 17fcdd9, the held current
against the dipolar bench's equilibrium in the same run, the Rd read at the hold, and both
margins.

.. list-table::
   :header-rows: 1

   * - corner
     - held current
     - dipolar equilibrium
     - Rd at the hold
     - start margin (deg), crossover
     - settled margin (deg), crossover
     - ldo_phase_margin
   * - tt
     - 386.8 uA
     - 396.5 uA
     - -31.1 ohm
     - 67.72, 1.702 MHz
     - 71.37, 1.031 MHz
     - 67.72 deg
   * - ss_cold
     - 395.6 uA
     - 410.1 uA
     - -34.5 ohm
     - 62.37, 1.845 MHz
     - 66.43, 0.915 MHz
     - 62.37 deg
   * - ss_hot
     - 375.3 uA
     - 391.1 uA
     - -30.8 ohm
     - 80.11, 0.920 MHz
     - 67.89, 0.694 MHz
     - 67.89 deg
   * - ff_cold
     - 393.9 uA
     - 405.9 uA
     - -34.2 ohm
     - 53.75, 3.025 MHz
     - 63.54, 1.504 MHz
     - 53.75 deg
   * - ff_hot
     - 371.9 uA
     - 384.6 uA
     - -29.2 ohm
     - 79.67, 1.255 MHz
     - 71.79, 0.923 MHz
     - 71.79 deg

Every hold lies 10 to 16 uA (2.5 to 4 %) under the corner's equilibrium. The settled margin
lies above the start margin wherever the start margin is low, so the row's figure is still the
start margin at ff_cold, and the settled load sets it only at ss_hot and ff_hot. Below the equilibrium the settled phase bends
between 0.6 and 3 MHz, where the core's amplitude loop answers the rail, and at ff_cold the
gain stays near one from 1.4 to 2.8 MHz. The tones are therefore closest there.

Rail rejection
--------------

The pass-gate sink and the OTA tail took their bias straight from a resistor to VDDH, so the
bias now runs through a 45 kohm and 180 kohm string with 10 pF on its tap and a start-up kick
(doc/design_notes.rst, Regulator). ``ldo_psrr`` (.ac on VDDH at the start load) gave, on the
extracted core and limiter (``signoff sim signoff/xo.toml ldo_psrr`` at each corner, commit
7ef71f0 with the other benches of 653f52a):

.. list-table::
   :header-rows: 1

   * - rejection at 1 MHz
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - before
     - 32.4 dB
     - 31.4 dB
     - 27.8 dB
     - 37.3 dB
     - 34.4 dB
   * - after
     - 40.3 dB
     - 40.4 dB
     - 35.6 dB
     - 43.6 dB
     - 40.7 dB

The worst value over frequency is now 32.6 dB at ss_hot and 37.3 to 37.9 dB elsewhere. What is
left at ss_hot is the pass device's output conductance against the rail. The 40 dB aimed at is
reached at every corner but ss_hot.

``make psrr_settled`` (records/psrr_settled.toml, benches/psrr_settled.sp) puts a 10 mV, 1 MHz
tone on VDDH once the equilibrium drive holds the core, and fits the rail over five periods
after 2 us of settling (commit 228bdbf, merged netlists):

.. list-table::
   :header-rows: 1

   * - corner
     - held current
     - settled, tone
     - start load, .ac
   * - tt
     - 386.8 uA
     - 40.0 dB
     - 40.3 dB
   * - ss_hot
     - 375.3 uA
     - 39.3 dB
     - 35.6 dB

The start load is the worse at both corners, so ``rail_rejection`` stays on the .ac bench.

The change to the bias also moved ldo_startup_novdd, which has been met only narrowly since the
core was extracted. On the extracted core it reads 2.56 % at ss_cold and 2.72 % at ss_hot
(startup bench, commit 228bdbf), against 2.74 and 2.60 % before. On the schematic, where the
core's self-heating is off, ss_cold gave 3.05 % before and 2.84 % after (``--schematic``,
commit 7ef71f0 with the startup deck of 653f52a). So the row now holds without the extracted
core's self-heating, but by 0.16 % only. The error comes from the core's start sink, whose
reference hangs on VREG and ramps up about 2.7 us into the run, and every 0.1 us by which the
rail arrives earlier or later moves it by about 0.5 %. Feeding those references from a current
that does not follow VREG is the cure, outside the regulator.

Model against the transistors
-----------------------------

The model bench (``bleu_quartz/model_bench.py``, doc/design_notes.rst, Model) ran at each
corner in the clean-clone CI run of commit 1d5d306 (``signoff run signoff/xo.toml``), with the
drawn core and limiter extracted. The same figures came from ``signoff sim`` runs of the bench
at each corner while it was designed. The dipolar column is the dipolar bench's equilibrium in
the same run.

.. list-table::
   :header-rows: 1

   * - corner
     - model, motional current
     - dipolar bench
     - check run, Rd at the model's current
     - model_agreement
     - regulator time, damping
     - start-up from 10 uA
   * - tt
     - 397.4 uA
     - 396.5 uA
     - -24.51 ohm
     - 1.9 %
     - 0.25 us, 4.6
     - 136 us
   * - ss_cold
     - 409.7 uA
     - 410.1 uA
     - -24.30 ohm
     - 2.8 %
     - 0.22 us, 4.7
     - 135 us
   * - ss_hot
     - 391.7 uA
     - 391.1 uA
     - -24.66 ohm
     - 1.4 %
     - 0.47 us, 4.3
     - 231 us
   * - ff_cold
     - 403.6 uA
     - 405.9 uA
     - -25.22 ohm
     - 0.9 %
     - 1.77 us, 1.43
     - 102 us
   * - ff_hot
     - 382.5 uA
     - 384.6 uA
     - -24.66 ohm
     - 1.4 %
     - 0.30 us, 4.8
     - 142 us

Near the crossing Rd rises by 0.47 (ss_hot) to 1.08 ohm/uA (ff_cold), so the 10 % allowed
(2.5 ohm) asks for the amplitude within 2 to 5 uA. The model's Rd at 350, 400 and 450 uA at
tt (-58.9, -23.2 and +1.8 ohm) lies within 1 ohm of the dipolar bench's steps (-58.4, -22.5
and +2.8 ohm), and its reactance at 400 uA agrees to 0.1 ohm. The regulator's damping is
lowest at ff_cold, where the sink rings after each level, and it is still above one, so the
amplitude settles without overshoot at every corner.

The check run carries the three limiter tones. Their effect on Rd was not run apart.

CPU time at tt, with other jobs running beside it: the model bench took 10.6 min (the loading
deck seconds, the core alone 5.0 min, the check run 5.5 min), the dipolar bench 15.6 min
(both ``signoff sim ... --corner tt``, each one ngspice job with one thread).

The phase-noise estimate at 100 kHz is below, in dBc/Hz. The loop's part is the noise of every
device but the limiter's and the buffer's, near 40 MHz at the base. The limiter's near the
carrier is its pairs' noise referred to the base, and at the offset its noise at 100 kHz
turned into edge phase by the tones' conversions.

.. list-table::
   :header-rows: 1

   * - corner
     - base amplitude
     - loop
     - limiter near the carrier
     - limiter at the offset
     - total
   * - tt
     - 84.7 mV
     - -149.0
     - -146.0
     - -151.2
     - -143.4
   * - ss_cold
     - 81.0 mV
     - -148.7
     - -147.3
     - -153.2
     - -144.4
   * - ss_hot
     - 77.5 mV
     - -150.2
     - -143.6
     - -151.4
     - -142.1
   * - ff_cold
     - 93.2 mV
     - -149.4
     - -148.4
     - -151.4
     - -144.8
   * - ff_hot
     - 88.4 mV
     - -149.5
     - -144.9
     - -149.1
     - -142.5

At tt the tones gave 1.16 rad/V through the first pair's bias resistor and 1.26 rad/V for a
differential step at the second pair, each with a standard error of 0.05 rad/V. The limiter's
share on the extracted netlist is -144.8 dBc/Hz at tt, against -145.5 dBc/Hz from
``make limiter_noise`` on the schematic. The stretch row phase_noise_floor (-145 dBc/Hz) is
missed at every corner, by 0.2 dB at ff_cold to 2.9 dB at ss_hot, and the limiter's noise near
the carrier is the largest part wherever it is missed most.

The planted fault core_reference_narrow (the start reference resistor at 0.5 um instead of
1 um, in the schematic and the layout) ran in a patched clone. negres printed -98.8 ohm at tt
and -5.9 ohm at ss_hot, so rd_small_signal fails. The model bench at tt then put the
equilibrium at 176.7 uA (base 37.7 mV), below the 200 uA limit of motional_current, with
L(100 kHz) at -138.3 dBc/Hz and the envelope at 94 % of its equilibrium after 400 us. Its
check run still agreed within 6.5 %.

Start-up against the model's envelope
-------------------------------------

``make envelope`` (records/envelope.toml, ``benches/envelope_long.sp`` with the post
``bleu_quartz/envelope_record.py``) runs the whole circuit at tt with the drawn core and limiter
extracted, the supplies on from the start, and the crystal's motional branch started by its
initial current. The post takes the peak of the motional current in each period, the settled
amplitude as the mean peak over the last 10 us, and the start-up time as the first time the
envelope reaches 90 % of it.

The first attempt started from 10 uA and ran 250 us. It did not finish within the bench's
120 minutes, with CI running on the other cores beside it, and printed no figure. It was
shortened to start from 50 uA and run 140 us.

The second attempt finished (the envelope_long bench of ``make envelope`` at commit ec71417, 61 min of
wall time on one thread). The model's envelope at tt (model bench in the clean-clone CI run of commit 1d5d306)
reaches 50 uA at 43.0 us and 90 % of its 397.3 uA equilibrium at 136.4 us, so it takes 93.4 us
from 50 uA.

.. list-table::
   :header-rows: 1

   * - tt, from 50 uA
     - transistors, extracted
     - model
   * - settled motional current, peak
     - 389.6 uA
     - 397.3 uA
   * - time to 90 % of it
     - 91.9 us
     - 93.4 us

The model's start-up time is 1.6 % long and its amplitude 2.0 % high against the transistor
run with the crystal in place. The dipolar bench put the equilibrium at 396.5 uA. The
transistor run also includes the power-up of the rail in its first microseconds, which the
model leaves out.

VDDH dip and slow ramp
----------------------

``make dip_sweep`` (records/dip.toml, ``benches/dip_sweep.sp`` with the post
``bleu_quartz/dip_bench.py``) powers the whole circuit up as power_order does, VDD first and
VDDH from 2 us with the crystal ringing at 200 uA, and dips VDDH at 10 us. The post takes the
rail's mean over the 0.5 us before the dip, its highest value from the dip on, and the time from
VDDH back (within 1 % of its level) to the rail's last exit from 3 % of its value before the dip.
The core and the limiter are extracted and the regulator is the schematic. The deck uses the
options of power_order with a 0.25 ns step. The regulator before is that of commit 3b0e0b3, run
in a scratch copy with the same deck, and the regulator after is the one with the hold and the
soft start (doc/design_notes.rst, Regulator). Each cell gives the highest rail in volts and the
recovery in microseconds.

Depth, 0.8 us at the dip level with 0.2 us edges:

.. list-table::
   :header-rows: 1

   * - VDDH at the dip
     - before, ss_cold
     - before, ff_cold
     - after, ss_cold
     - after, ff_cold
   * - 0 V
     - 1.322, 2.11
     - 1.298, 1.11
     - 1.218, 2.44
     - 1.368, 1.24
   * - 0.5 V
     - 1.403, 1.94
     - 1.311, 1.04
     - 1.218, 2.41
     - 1.369, 1.24
   * - 1.0 V
     - 1.624, 1.31
     - 1.643, 0.70
     - 1.219, 2.14
     - 1.258, 1.19
   * - 1.25 V
     - 1.888, 0.58
     - 1.859, 0.55
     - 1.218, 2.39
     - 1.223, 1.36
   * - 1.5 V
     - 1.764, 0.60
     - 1.826, 0.60
     - 1.218, 2.49
     - 1.227, 1.39
   * - 1.75 V
     - 1.494, 0.53
     - 1.325, 0.15
     - 1.218, 2.44
     - 1.230, 1.39
   * - 2.0 V
     - 1.235, 0
     - 1.241, 0
     - 1.218, 2.17
     - 1.233, 1.27
   * - 2.5 V
     - 1.222, 0
     - 1.227, 0
     - 1.222, 0
     - 1.227, 0

Before, the worst depth was 1.25 V at both corners. After, it is 0.5 V at ff_cold, where the
rail peaks 0.16 V over its level, and power_order in CI dips to 0.5 V. At ss_cold the rail after
never rises above its ripple before the dip (1.208 V mean, 1.218 V at the top of the 40 MHz
ripple). From 2.0 V down the rail after collapses during the dip, because the pass device is
held off, and it is back within 3 % 1.2 to 2.5 us after VDDH.

Length and edge at the worst depth, 1.25 V before and 0.5 V after:

.. list-table::
   :header-rows: 1

   * - dip
     - before, ss_cold
     - before, ff_cold
     - after, ss_cold
     - after, ff_cold
   * - 0.2 us long, 0.2 us edges
     - 1.523, 0.50
     - 1.537, 0.28
     - 1.218, 2.04
     - 1.252, 1.30
   * - 3 us long, 0.2 us edges
     - 2.067, 0.70
     - 1.976, 0.53
     - 1.495, 2.57
     - 1.413, 1.39
   * - 0.8 us long, 20 ns edges
     - 1.822, 0.68
     - 1.831, 0.58
     - 1.218, 2.45
     - 1.315, 1.22
   * - 0.8 us long, 1 us edges
     - 1.696, 0.12
     - 1.546, 0.29
     - 1.288, 2.47
     - 1.314, 1.17

The longest dip is the worst after. After 3 us at 0.5 V the kick is on at the release, so the
soft start runs at its fast rate and the rail reaches 1.495 V at ss_cold, 5 mV under the limit.
CI dips for 0.8 us, so this case is not in CI. A 4 uA fast rate in place of 6 uA gave 1.484 V
there and 2.70 % in the window of ``ldo_startup_novdd`` at ss_hot, and was not kept.
The four length runs were repeated with an intermediate form of the buffer, whose inputs were
biased from the midpoint of its phases (``signoff sim records/dip.toml dip_sweep --at dip_v=0.5
--at dip_length=0.2u,3u --at dip_edge=0.2u``). They gave the figures above within 1 mV and
0.01 us, 1.4948 V and 2.57 us for the 3 us dip at ss_cold. The sweep was not repeated with the
final buffer.

A fast step within the supply range, VDDH from 3.63 to 2.97 V and back in 0.5 us with 3 us at
2.97 V (``signoff sim records/dip.toml dip_sweep --corner ff_cold --at dip_v=2.97 --at
dip_length=3u --at dip_edge=0.5u``), fires the kick on the way up. The rail stayed between
1.191 and 1.223 V from 10 us on, read from the run's waveform file, and the hold did not assert.

``make slow_ramp`` (records/slow_ramp.toml, ``benches/slow_ramp.sp``) ramps VDDH from 0 to its
corner value between 2 and 102 us, with VDD absent or on from the start, the crystal still. The
extracted core and limiter run with a 5 ns step and a 1e11 ohm shunt on every node (see the
deck). The columns are the regulator of 3b0e0b3, the regulator with the hold and the soft start
(8af310a), and the same with the buffer that holds clk_out at rest (doc/design_notes.rst, Clock
path). Highest rail and the rail at the end, in volts:

.. list-table::
   :header-rows: 1

   * - run
     - 3b0e0b3
     - 8af310a
     - buffer held at rest
   * - ss_cold, VDD absent
     - 1.315, 1.206
     - 1.241, 1.206
     - 1.241, 1.206
   * - ss_cold, VDD first
     - stopped at 73 us
     - stopped at 68 us
     - 1.207, 1.206
   * - ff_cold, VDD absent
     - 1.291, 1.206
     - 1.288, 1.207
     - 1.288, 1.207
   * - ff_cold, VDD first
     - stopped at 7.7 us
     - stopped at 5.4 us
     - 1.207, 1.207

Every peak is under the 1.5 V of ``ldo_startup_peak``. With VDD absent the peak at ss_cold fell
from 1.315 to 1.241 V with the hold and the soft start. A 3 uA soft start without the kick's path
had given 1.711 V there, because the release comes at 2.25 V, where the loop is slow
(doc/design_notes.rst, Regulator). With VDD first the decoder selects its tap from the start,
and the rail follows the reference within 6 mV.

With VDD first and the buffer of 8af310a every run stopped with 'timestep too small' in the
core npn13G2, and none of the options listed in the deck helped. The buffer was the cause.
With VDD on and VDDH absent it ran free at 26.2 MHz (38.1 ns period) and 1.49 V peak to peak on
clk_out at ff_cold, and its swing came back through the coupling capacitors onto the unpowered
limiter's outputs (about 33 mV) and from there into the core, whose nodes sat at microvolts.
In a scratch copy with the cross-coupling taken out, both runs went to the end in about
2.5 minutes, with the peaks of the last column. That column is ``make slow_ramp`` on the final
buffer. The cross-coupling now sits one stage later,
and the buffer holds still with its input at rest. The project row ``quiet_clock`` on
power_order reads clk_out from 1.5 to 2 us, while VDDH is still absent. It gave 1.494 V at
ff_cold with the buffer of 8af310a (power_order cut to 2.5 us, scratch copy), and 0.9e-12 to
1.7e-12 V at the five corners with the final buffer.

The kick and ``ldo_startup_novdd``. The startup deck, with the kick's nodes saved, was run at
ss_cold and ff_hot (``signoff sim signoff/xo.toml startup`` in a scratch copy, reltol 1e-4). In
the row's window, 3.5 to 4 us, VDDH stands 5.2 mV (ss_cold) and 10.8 mV (ff_hot) above the tap
that XMKICK shorts to it, against 0.41 and 0.55 V at 9 to 9.5 us, and kick trails VDDH by 1.23
and 1.05 V at 3.75 us. The kick is on throughout the window, and the bias runs a quarter high.
It lets go at 5.9 and 5.7 us (the tap 0.2 V under VDDH). A slow ramp never fires the kick, and its settled rail with VDD absent (the end of the slow ramp above, 1.2061 V at
ss_cold) is within 0.51 % of 1.2 V. The two readings do not agree: the window still holds
the rail's recovery from the core's start load, which the tap hold (XCHOLD and XRHOLD) carries
for about 0.5 us and the loop follows with its velocity error. The row reads the window, which
is the larger error of the two, so it stays on the startup bench.

The dip bench's numerics. With the regulator before, every run of the dip deck at ff_cold with
the 0.5 ns step of power_order stopped with 'timestep too small' in the core npn13G2, between
3.3 and 16 us, on KLU at reltol 1e-3 with trtol 7 or 1, with gmin 1e-10, with itl4 100, and on
Sparse with trtol 1. One of them reported NaN at the thermal node's temperature limiting. With
the 0.25 ns step all eight depths ran. With an earlier form of the regulator after (a 3 uA soft
start without the kick's path), power_order with a dip to 1.5 V ran every corner with the 0.5 ns
step and gave the figures of trtol 1 and of the 0.25 ns step within 0.01 V and 0.02 us. With
the final form the 0.5 ns step stopped at ff_cold at 2.7 us, so power_order runs with the
0.25 ns step, as the dipolar bench does.
That stop fell while VDDH was still rising and the buffer ran free (see the slow ramp above).
With the final buffer, power_order with the 0.5 ns step ran to the end at all five corners in
a scratch copy (``signoff sim signoff/xo.toml power_order``). Against the 0.25 ns step of the CI
run of 18b84d3, whose buffer was the intermediate form, the recoveries moved by up to 0.012 us,
the rail peaks by up to 0.0011 V (ss_cold), the dip peaks by up to 0.0005 V and the growth by
up to 0.06 %. power_order now runs with the 0.5 ns step, which took 118 s at ff_cold against
154 s for the 0.25 ns step (scratch runs with the intermediate buffer, beside other jobs).

The CPU of the two benches, from ``/usr/bin/time`` around ``signoff sim signoff/xo.toml BENCH``
at five corners, five jobs at once, with other runs of ours on the machine:

.. list-table::
   :header-rows: 1

   * - bench
     - before
     - after
   * - power_order
     - 6.5 min (10 us and a 0.5 ns step, CI run of 0c7e284)
     - 15.3 min (16.7 us and a 0.25 ns step)
   * - startup
     - 12.1 min (reltol 1e-4)
     - 6.1 min (reltol 1e-3)

The startup column before ran on the 3 uA form of the regulator, where reltol 1e-3 took 5.9 min
and gave the figures of 1e-4 within 0.0001 V of the rail and 0.15 % of growth at every corner.
Before the soft start, reltol 1e-3 stopped at ff_cold. Startup now runs at 1e-3, which pays for
about two thirds of the dip.

Phase-noise paths outside the model
-----------------------------------

The model's estimate counts the loop, the limiter's noise in the band at 40 MHz, and the
limiter's bias noise at the offset. We measured the other paths by tone injection with three
targets outside CI, on the schematic (the configurations in noise/ simulate every block from
circuits/, with the final buffer) at the motional currents of noise/limiter.toml. A share is
10 log10(K^2 e^2 / 2) for a source at the offset, where K is the tone's conversion into the
phase of clk_out's rising edges and e the source's density from .noise. A band around k x 40 MHz
has two sidebands, so its share is K^2 e^2, which at k = 1 with K = 1/A is the model's own
e^2/A^2. None of these shares is in the model bench yet.

Folded bands. ``make limiter_folding`` (noise/folding.toml, ``benches/limiter_folding.sp``,
``bleu_quartz/folding.py``) puts ten 0.3 mV tones at k x 40 MHz + d_k, k = 1 to 10, in series
with the limiter's input capacitor on the base side, and fits them jointly against a run
without tones over 4.2 to 14.2 us. The offsets d_k are odd multiples of 100 kHz from 500 kHz
up, so no second-order product lands on a tone. Tones at 100 and 300 kHz read anywhere from 4
to 39 rad/V as the fit's drift terms changed, because those terms nearly span the window's
lowest harmonics. Ten 1 mV tones in phase moved the edges by up to 150 ps and were not linear,
so the tones are 0.3 mV with spread start phases. Each band's density is the limiter's own
.noise at k x 40 MHz at its output, divided by the .ac gain from the tap. At tt:

.. list-table::
   :header-rows: 1

   * - k
     - K (rad/V)
     - limiter (nV/rtHz)
     - core (nV/rtHz)
   * - 1
     - 10.86
     - 4.26
     - 3.18
   * - 2
     - 6.48
     - 3.87
     - 1.68
   * - 3
     - 10.56
     - 3.80
     - 1.13
   * - 4
     - 7.18
     - 3.78
     - 0.85
   * - 5
     - 9.02
     - 3.77
     - 0.68
   * - 6
     - 6.60
     - 3.77
     - 0.57
   * - 7
     - 7.22
     - 3.78
     - 0.49
   * - 8
     - 5.55
     - 3.78
     - 0.43
   * - 9
     - 5.48
     - 3.79
     - 0.38
   * - 10
     - 4.33
     - 3.80
     - 0.34

K at k = 1 is 0.99/A for the 91.3 mV base. The limiter's density stays near 3.8 nV/rtHz up to
800 MHz, and the .ac gain from the tap falls 3 dB between k = 6 and 7, so K falls with the
gain and the terms fall about as 1/k^2.

.. list-table::
   :header-rows: 1

   * - share (dBc/Hz)
     - tt
     - ss_hot
   * - limiter, k = 1 (the model counts it)
     - -146.7
     - -144.3
   * - limiter, k = 1 to 10
     - -140.6
     - -138.8
   * - ratio to the k = 1 term
     - 4.10 (+6.1 dB)
     - 3.60 (+5.6 dB)
   * - limiter, k = 1 to 20, K past 10 held at its k = 10 ratio to the gain
     - -139.9
     - -138.4
   * - core and regulator, k = 2 to 10
     - -154.3
     - -156.8
   * - every block, k = 2 to 10 (not in the model)
     - -141.5
     - -140.1

The sum has not converged at k = 10: the estimate past it adds 15.6 % at tt and 8.3 % at
ss_hot up to k = 20, and the buffer's bandwidth above 400 MHz was not measured. Single 1 mV
tones at d = 100 kHz checked two harmonics at tt: k = 3 read 10.77 against 10.56 rad/V in the
joint run (+2.0 %), and k = 10 read 3.58 against 4.33 (-17.4 %). That k = 10 difference was not
resolved; an earlier trial pointed at the tone's amplitude. ss_hot ran the joint fit only.
With the intermediate buffer the tt run gave 4.74 times the k = 1 term, and K at even k was
about a third higher than with the final buffer.

Supply and reference. ``make supply_noise`` (noise/supply.toml, ``benches/supply_injection.sp``,
``bleu_quartz/supply_injection.py``) runs three transients a corner: one without tones, one with
10 mV on VDD at 100 kHz and at 1 MHz (a source in series with the bench's supply), and one with
5 mV at 100 kHz on the board's 0.6 V reference and 10 mV in series with each of the buffer's
feedback resistors (XRFP at 200 kHz, XRFN at 300 kHz). The edges of each run are paired with
those of the run without tones and fitted jointly over 0.5 to 10.5 us. The VDD tone reaches
the whole circuit, the decoder included.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - VDD at 100 kHz, rising and falling edges (ps/mV)
     - 1.40, 1.20
     - 2.70, 2.37
     - 0.77, 0.64
   * - VDD at 1 MHz, rising and falling edges (ps/mV)
     - 1.61, 1.11
     - 3.04, 2.14
     - 0.87, 0.63
   * - VDD density at 100 kHz for a share of -145 and -151 dBc/Hz (nV/rtHz)
     - 227, 114
     - 117, 59
     - 412, 206
   * - VDD ripple for a -60 dBc spur, at 100 kHz and 1 MHz (mV peak)
     - 5.7, 5.0
     - 2.9, 2.6
     - 10.4, 9.2
   * - reference, K on the rising edges (rad/V)
     - 1.42 - 0.59j
     - 0.81 - 0.53j
     - 1.89 - 0.18j
   * - reference density at 100 kHz for -145 and -151 dBc/Hz (nV/rtHz)
     - 51.6, 25.9
     - 82.7, 41.4
     - 1.89 - 0.18j_DENSITY
   * - XRFP, XRFN: K (rad/V) at 40.2 nV/rtHz (tt), 46.3 (ss_hot)
     - 0.24, -0.60
     - 0.32, -0.79
     - 0.20, -0.43 at 33.5
   * - buffer feedback resistors, both (dBc/Hz)
     - -154.6
     - -151.0
     - -158.9

The density limits take |K| and the worse edge. The buffer's transistors' own noise at the
offset is not counted, and each path ran at one tone amplitude. With the intermediate buffer
the VDD sensitivity at tt was 0.81 ps/mV at 100 kHz and the buffer's bias resistors gave
-153.7 dBc/Hz.

ff_cold runs at 421 uA, the equilibrium of the dipolar bench on the schematic at that corner.

Amplitude regulator. ``make regulator_noise`` (noise/regulator.toml,
``benches/regulator_injection.sp``, ``bleu_quartz/regulator_noise.py``) places a tone source in
series with each core resistor whose noise reaches the sink (XRF, XRREF, XRBIAS, XRDET, XRDN) and
one between vreg and the vreg ends of XRREF and XRBIAS, which carries the regulator's rail noise
into the core's reference. Each run drives one source at exactly 100 kHz and is fitted edge
against edge with a run without tones, over 4.2 to 14.2 us. A joint run at odd multiples of
100 kHz, brought to 100 kHz by the .ac transfer at the operating point, was tried first and
dropped: the operating point has the detector idle and the sink at 1166 uA, while the settled
oscillation has the sink at 73 uA and the amplitude loop closed, and the .ac ratio put XRDET
at 42.5 rad/V against 23 from a single tone (intermediate buffer). The tones are 25 uV (XRDET)
to 1 mV, each moving the settled sink gate by 0.1 to 0.5 mV. At tt, XRF and XRDET run again
at twice the amplitude: 1.545 and 1.582 rad/V for XRF, 29.14 and 29.25 for XRDET.

.. list-table::
   :header-rows: 1

   * - source
     - tt: e (nV/rtHz), K (rad/V), share
     - ss_hot: e, K, share
   * - VREG (the regulator's devices)
     - 74.1, 0.71, -148.6
     - 96.0, 0.39, -151.5
   * - XRF
     - 56.9, 1.55, -144.1
     - 65.5, 1.58, -142.7
   * - XRDET
     - 20.2, 29.1, -127.6
     - 23.2, 21.8, -128.9
   * - XRREF
     - 15.6, 1.04, -158.8
     - 17.8, 0.99, -158.1
   * - XRBIAS
     - 14.2, 1.79, -154.9
     - 16.3, 1.42, -155.7
   * - XRDN
     - 102.6, 1.17, -141.4
     - 118.2, 0.86, -142.9
   * - all six
     - -127.3
     - -128.6

The standard errors of K are 0.3 to 1.5 %. XRF's 1.55 rad/V and XRREF's 1.04 agree with the
single tones of design review V1 (1.53 and 1.02). XRDET, the 25 kohm from the replica to the
detector's base, is the largest path in the whole circuit: its noise sits directly on the
detector's input, whose settled gain into the sink is high. The densities are those of the
start operating point. The resistors' flicker part is under 5.6 nV/rtHz, so their figures hold
once settled, but the regulator's rail noise is taken at the start load, about 1 mA heavier
than settled.

What the floor comes to. At tt the model's estimate (-143.4 dBc/Hz, ``signoff sim
signoff/xo.toml model --corner tt`` on the final buffer), the bands that it leaves out
(-141.5), the amplitude regulator (-127.3) and the buffer's feedback resistors (-154.6) add
to about -127.0 dBc/Hz. At ss_hot, with the model's -142.2 of the CI run of 91782a9, they add
to about -128.1. The amplitude regulator's detector input sets the floor, 18 dB above the
-145 of phase_noise_floor. The shares come from the schematic and from separate runs, and the
model bench does not print them yet.

CI wall time
------------

``.ci/run`` on a clean clone with an empty HOME, a copy of the shared folder beside it and eight
cores, timed by ``/usr/bin/time`` around ``bash .ci/run`` (CPU is user plus system time of the
script and every child):

.. list-table::
   :header-rows: 1

   * - commit
     - wall
     - CPU
     - result
   * - 1d5d306 (before)
     - 97 min 5 s
     - about 470 min, from the run folders' time stamps
     - exit 0, SIGNOFF PASS on all three configurations
   * - 228bdbf
     - 19 min 16 s
     - 122.3 min (7310 s user, 28 s sys)
     - exit 1: KLU's operating point failed in four clock runs, core_step at ff_hot and the
       model's core run at tt, and startup stopped at ff_cold (see Shorter benches)
   * - 17fcdd9
     - 28 min 17 s
     - 189.0 min (11305 s user, 33 s sys)
     - exit 0, SIGNOFF PASS on all three configurations, every planted fault caught
   * - c1bb3a0 (docs of bee1f7d on top)
     - 32 min 32 s
     - 225.6 min (13489 s user, 47 s sys)
     - exit 0, SIGNOFF PASS on all three configurations, every planted fault caught
   * - e221a7d
     - 22 min 34 s
     - 148.8 min (8878 s user, 53 s sys)
     - exit 0, SIGNOFF PASS on all three configurations, every planted fault caught
   * - 42cbf24
     - 31 min 45 s
     - 195.1 min (11647 s user, 59 s sys)
     - exit 0, SIGNOFF PASS on all three configurations, every planted fault caught; over the
       185 minutes aimed at
   * - b2543a4 (docs and the pending text on 42cbf24)
     - 32 min 18 s
     - 199.8 min (11933 s user, 58 s sys)
     - exit 0, SIGNOFF PASS on all three configurations, every planted fault caught; over the
       185 minutes aimed at
   * - 0c7e284
     - 29 min 6 s
     - 179.7 min (10725 s user, 55 s sys)
     - exit 0, SIGNOFF PASS on all three configurations, every planted fault caught; within
       the 185 minutes and the 45 minutes
   * - 520aeb7 (records, datasheet and the datasheet's clock plot on 0c7e284)
     - 28 min 35 s
     - 177.1 min (10574 s user, 54 s sys)
     - exit 0, SIGNOFF PASS on all three configurations, every planted fault caught; within
       the 185 minutes and the 45 minutes
   * - d051b83
     - 26 min 35 s
     - 161.6 min (9653 s user, 45 s sys)
     - exit 1: the dipolar bench's operating point failed at ff_hot on KLU, so four rows and
       both frequency goals had no figure there; every other row met, every planted fault caught
   * - 00ffd43
     - 26 min 37 s
     - 165.1 min (9861 s user, 43 s sys)
     - exit 0, SIGNOFF PASS on all three configurations, every planted fault caught; within
       the 185 minutes and the 45 minutes
   * - 91782a9 (bench comments and records on 00ffd43)
     - 25 min 48 s
     - 158.6 min (9477.6 s user, 40.7 s sys)
     - exit 0, SIGNOFF PASS on all three configurations, every planted fault caught; within
       the 185 minutes and the 45 minutes
   * - 18b84d3 (buffer inputs biased from the midpoint of its phases)
     - 31 min 4 s
     - 178.2 min (10635.8 s user, 55.4 s sys)
     - exit 1: startup stopped at ff_cold with 'timestep too small' in the core npn13G2 at
       9.6 us, so its five rows had no figure there; every other row met, every planted fault
       caught, SIGNOFF PASS on xo_core and xo_limiter; nothing else of ours ran beside it
   * - 1ab084b (the final buffer, power_order at 0.5 ns, the noise targets outside CI)
     - 29 min 1 s
     - 172.1 min (10275.7 s user, 47.7 s sys)
     - exit 0, SIGNOFF PASS on all three configurations, every planted fault caught; within
       the 185 minutes and the 45 minutes; nothing else of ours ran beside it
   * - 7c0d29e (one reader of the signoff environment in the noise drivers, on 03b54c5)
     - 29 min 45 s
     - 178.0 min (10633.4 s user, 47.7 s sys)
     - exit 0, SIGNOFF PASS on all three configurations, every planted fault caught; within
       the 185 minutes and the 45 minutes; nothing else of ours ran beside it. Its benches
       are those of 1ab084b, so the 6 minutes more are the spread between runs

During the run of 17fcdd9 four startup runs of our own shared the machine for its first 3
minutes. The run of c1bb3a0 differs from it only in the model's check run, which moves its
transient to KLU, and nothing else of ours ran beside it, yet it took 19 % more CPU: the same
decks spread by about a fifth between runs on this machine, and that run missed the 185 minutes
aimed at. Commit e221a7d then shortened the dipolar bench and moved it and startup to KLU (see
Shorter benches). Its clean-clone run, with nothing else of ours on the machine, took 148.8
CPU-minutes, 31.7 % of the run before and 36 minutes under the 185 aimed at, so a run a fifth
slower (179 minutes) would still be within it; its wall time, 22 min 34 s, is 23 % of the run
before. The largest parts of its spec check, from the run folders' time stamps, are the model
bench (7.2 to 8.1 minutes a corner, 37.7 in all), ldo_loop (3.4 to 5.7 a corner, 22.3), the 35
clock runs (35 to 46 s each, 22.8), the dipolar bench (3.4 a corner, 16.9), startup (2.1 to 2.4
a corner, 11.5), power_order (1.2 to 1.6 a corner, 6.7) and the 35 ldo_trim runs (5.4).

The run of e221a7d met the CPU aim with a model check run whose tone conversions were wrong
(see Shorter benches): at reltol 1e-3 they followed the solver. Commit 42cbf24 runs that
transient at reltol 1e-4 on Sparse, and its clean-clone run, again with nothing else of ours on
the machine, took 195.1 CPU-minutes and 31 min 45 s: the wall time is within the 45 minutes,
the CPU is 41.5 % of the run before and misses the 185 minutes by 10. The model bench took
69.6 minutes against 37.7 (its check run 8.6 to 10.7 minutes a corner, the unchanged core
run 4.6 to 5.6),
and every other bench ran 10 to 20 % slower than in the run of e221a7d (dipolar 20.4 minutes
against 16.9, the clock runs 26.2 against 22.8, ldo_loop 25.0 against 22.3, startup 13.2
against 11.5), which is the spread between runs noted above. Outside xo.toml, limiter_duty's
35 runs took 12.4 minutes, core_step 6.8 and the core's planted fault 4.6. The check run's
cheaper forms were tried and are not taken (see Shorter benches). The run of b2543a4, which
changes only documents and the pending text, took 199.8 CPU-minutes and 32 min 18 s.

Commit 0c7e284 reads the clock from 0.6 us and limiter_duty from 0.7 us (see Shorter benches)
and changes nothing else that CI runs. Its clean-clone run, with nothing else of ours on the
machine, took 179.7 CPU-minutes and 29 min 6 s: 38.2 % of the run of 1d5d306 (about 470
minutes), 5.3 minutes under the 185 aimed at. From the run folders' time stamps the 35 clock
runs took 20.6 minutes against 26.2 in the run of 42cbf24, and limiter_duty's 35 runs 10.9
against 12.4; the model bench took 66.0, ldo_loop 23.4, dipolar 21.1, startup 13.0,
power_order 6.5, ldo_trim 5.1 and core_step 5.0. The datasheet's tables, made again from this
run, differ from those of the run of 42cbf24 only in the clock's rows. The margin under
185 minutes is smaller than the spread between runs noted above (a tenth to a fifth), so a
slower run of the same commit could miss it. The run of 520aeb7, which changes only the
datasheet generator's clock plot and documents, took 177.1 CPU-minutes and 28 min 35 s.

Commit d051b83 adds the regulator's hold and soft start, the dip to power_order (16.7 us
with a 0.25 ns step in place of 10 us with 0.5 ns) and moves startup to reltol 1e-3 (see VDDH
dip and slow ramp). Its clean-clone run failed in the dipolar bench at ff_hot, whose operating
point on KLU no longer converged, and commit 00ffd43 moves that bench to Sparse. The run of
00ffd43, with nothing else of ours on the machine, took 165.1 CPU-minutes and 26 min 37 s, 12
minutes under the run of 520aeb7. The per-bench runs with other jobs on the machine had put
power_order at 8.8 minutes more, startup at about 6 less and dipolar on Sparse at about 4
more, a net rise of about 7 minutes, so most of the fall is the spread between runs noted above.
The figures of doc/datasheet.rst and the README come from this run. The run of 91782a9, which
changes only bench comments and documents, was made with ``HOME`` set to an empty folder and
``CI=true`` in the environment as CI has it, and took 158.6 CPU-minutes and 25 min 48 s, with
the same row figures.

The run before:


``.ci/run`` on a clean clone of commit 1d5d306, with an empty HOME, a copy of the shared folder
beside it and eight cores, exited 0 in 97 min 5 s. It now also runs the model bench at five
corners, the decoder's Icarus benches and OpenROAD flow, and two more planted faults. The
whole-circuit spec check took 3193 s and its three planted faults 2111 s. The regulator fault
reruns ldo_loop at five corners (12 to 19 minutes a corner in the run before), and the other two
rerun the logic bench and negres. xo_core.toml took 105 s of spec and 86 s
for its fault, and xo_limiter.toml 318 s. All three configurations gave SIGNOFF PASS. The run
misses the 30 minute aim by more than three times, and stays within the 120 minute bound.
Every row needs its bench in CI, so no bench was moved to a make target. The spec check is
bound by the extracted netlists' transient benches (dipolar, ldo_loop, the model's core and
check runs), which take 10 to 20 minutes a corner each.

The run before the model:

``.ci/run`` on a clean clone with an empty HOME and eight cores took 68 min 52 s (4132 s) with
the drawn core and limiter extracted (commit 59fbca1), against 22 to 26 minutes for the
schematic circuit. The whole-circuit spec check took 2607 s and its planted regulator fault 1008 s,
xo_core.toml 95 s of spec and 88 s for its fault, and xo_limiter.toml 324 s with its 30
mismatch samples. The verdicts were SIGNOFF OPEN for xo.toml, with only the parts not built
yet open, and SIGNOFF PASS for xo_core.toml and xo_limiter.toml. The run misses the 30 minute
aim by more than twice. Almost all of the growth is the extracted netlists' simulation time
(see "Drawn core and limiter"), since every whole-circuit bench now carries about 80 more
transistors, one for each finger that Magic reports.

Earlier, on the schematic, the spec check took 15.6 minutes and the planted regulator fault
6.5 minutes, and the verdict was SIGNOFF OPEN, with ``ldo_startup_novdd`` at ss_cold and the
parts not built yet as the open items.

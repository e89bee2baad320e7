bleu-quartz datasheet
=====================

bleu-quartz is a 40 MHz crystal oscillator macro on IHP SG13G2 for the SerDes reference PLL.
A grounded-collector npn13G2 Colpitts core (xo_core) sustains a fundamental AT-cut crystal on
a 1.2 V core rail (VREG), which an LDO (xo_ldo) makes from VDDH. An amplitude regulator in the
core cuts the core's gain as the crystal current grows, so the start-up margin at small
amplitude and the drive level at equilibrium are set apart. The limiter (xo_limiter) squares
the base signal with two AC-coupled differential pairs on VREG, and a tapered CMOS buffer
(xo_buffer) drives the PLL input from VDD. A 3-bit decoder (xo_trim) on VDD selects the
regulator's divider tap.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - vddh
     - supply
     - VDDH
     - 3.3 V supply of the regulator
   * - vdd
     - supply
     - VDD
     - chip 1.2 V supply of the decoder and the buffer
   * - vss
     - supply
     - both
     - ground
   * - vref
     - input
     - VDDH
     - 0.60 V reference from the bandgap, plus or minus 5 % untrimmed
   * - trim0, trim1, trim2
     - input
     - VDD
     - rail trim code, trim0 is the least significant bit
   * - xtal
     - analog
     - VREG
     - crystal pin, the npn13G2 base
   * - clk_out
     - output
     - VDD
     - 40 MHz clock to the PLL input

VDDH may rise before VDD. The regulator then holds the rail at the nominal tap with the decoder
unpowered, and the trim code acts once VDD is up.

Below 2.1 V of VDDH the regulator holds its pass device off, and it lets go at 2.25 V. The rail
then comes back through a soft start, so a VDDH dip or a slow VDDH ramp does not carry the
rail past its set point by more than the figures of ``dip_peak`` and ``make slow_ramp``
(doc/records.rst, VDDH dip and slow ramp). The rail collapses while the pass device is held off,
and the core stops sustaining the crystal until the rail is back.

While the limiter does not drive it (VDDH absent, or a crystal that has not started), the
buffer holds clk_out at a steady level, high or low, and draws 62 uA (ss_hot) to 293 uA
(ff_cold) from VDD, against 55 to 87 uA while running at 200 uA (schematic buffer,
scratch-copy bench). The first full-swing edge comes at a motional current of 0.9 uA (ff_cold)
to 4.1 uA (ss_hot). clk_out can give one full-swing pulse of up to about 0.25 us as VDD or VDDH
comes up or returns from a dip (doc/design_review.rst, Z3).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - VDDH
     - 2.97
     - 3.3
     - 3.63
     - V
   * - VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 85
     - C
   * - VREF
     - 0.57
     - 0.60
     - 0.63
     - V
   * - clk_out load
     -
     - 0.5
     -
     - pF

The benches feed VREF through 2 kohm. Every bench that holds the crystal pin uses the same
bench model of the crystal and its connection.

.. list-table::
   :header-rows: 1

   * - element
     - value
   * - motional resistance Rm
     - 25 ohm
   * - motional inductance Lm
     - 3.17 mH
   * - motional capacitance Cm
     - 5.0 fF
   * - shunt capacitance C0
     - 3 pF
   * - pad capacitance at xtal
     - 0.4 pF
   * - bond in series with the crystal
     - 1.5 nH, 0.2 ohm

The series resonance of this crystal is 39.9766 MHz, and the oscillator runs above it by the
pulling of the core's load capacitance.

Rail trim
---------

The decoder turns the code on trim2..trim0 into one of eight taps of the regulator's rppd
divider. Code 4 is nominal, and each code moves the rail by about 2 %. The rails below were
printed by the ldo_trim bench at tt with VREF at 0.60 V (``signoff sim signoff/xo.toml ldo_trim
--corner tt``, regulator schematic loaded by the extracted core and limiter). The ldo_trim row
takes the best code at each of 0.57, 0.60 and 0.63 V of reference.

.. list-table::
   :header-rows: 1

   * - code
     - trim2 trim1 trim0
     - rail at tt
     - from code 4
   * - 0
     - 0 0 0
     - 1.118 V
     - -7.3 %
   * - 1
     - 0 0 1
     - 1.139 V
     - -5.6 %
   * - 2
     - 0 1 0
     - 1.160 V
     - -3.8 %
   * - 3
     - 0 1 1
     - 1.183 V
     - -1.9 %
   * - 4 (nominal)
     - 1 0 0
     - 1.206 V
     - 0
   * - 5
     - 1 0 1
     - 1.230 V
     - +2.0 %
   * - 6
     - 1 1 0
     - 1.255 V
     - +4.1 %
   * - 7
     - 1 1 1
     - 1.282 V
     - +6.3 %

Figures
-------

The table holds every row of the specification and the project's own rows, with each row's
figure at every corner where it runs. The corners are tt (27 C, VDD 1.2 V, VDDH 3.3 V),
ss_cold and ss_hot (ss devices, wcs passives and HBT, 1.08 and 2.97 V, -40 and 85 C), and
ff_cold and ff_hot (ff, bcs, 1.32 and 3.63 V, -40 and 85 C). Mismatch rows give the range over
their samples at tt. Binding rows gate the release, and stretch rows are printed only.

The tables and plots of this datasheet were generated by ``make datasheet``
(``bleu_quartz/datasheet.py``) from ``signoff run signoff/xo.toml`` in the clean-clone CI run of
commit 1ab084b. Every whole-circuit bench simulates the core and the limiter from their
extracted layouts (capacitance only) and the regulator, the buffer and the decoder from their schematics, which the
netlist column calls "extracted core and limiter". "model" marks the rows of the model bench,
"RTL" the decoder's Icarus benches and "routed" its OpenROAD flow. A figure that the run did not
produce is shown as "not run".

.. include:: datasheet_table.rst

The model bench prints the figures below at each corner where it ran.

.. include:: datasheet_model.rst

Start-up
--------

At power-up VDDH ramps first and the rail settles before VDD arrives. The startup bench
starts the crystal from 200 uA of motional current, below every corner's equilibrium, and
judges the rail and the envelope's growth over 10 us. The whole start from noise takes far
longer than a transistor run can cover, because the crystal's envelope grows with a time
constant of tens of microseconds. The model therefore integrates the envelope from its own
table and the regulator's settling time, and prints the time from 10 uA to 90 % of the
equilibrium as ``model.startup_us`` in the model table above (102 to 231 us over the corners).
The regulator's damping (``model.regulator_damping``) stays above one, so the amplitude settles
without overshoot. A transistor run of the whole circuit at tt from 50 uA
(``make envelope``, doc/records.rst) reached 90 % of its 389.6 uA in 91.9 us, where the model
takes 93.4 us to 90 % of 397.3 uA.

.. figure:: datasheet_powerup.png

   Core rail and motional-current envelope (peak of each cycle) in the startup bench at tt,
   with the model's envelope below. Drawn by ``bleu_quartz/datasheet.py`` (``make datasheet``)
   from ``signoff run signoff/xo.toml`` in the clean-clone CI run of commit 1ab084b. The upper panel is
   extracted and the lower panel is the model.

Sustaining circuit
------------------

The dipolar bench replaces the motional branch by a 40 MHz current source, steps its amplitude
and extracts the circuit impedance at each step. The crystal settles where Rd meets -Rm.

.. figure:: datasheet_rd_xd.png

   Rd and Xd against the motional current at the five corners (dipolar bench, extracted), with
   the model's table at tt dashed. Drawn by ``bleu_quartz/datasheet.py`` from
   ``signoff run signoff/xo.toml`` in the clean-clone CI run of commit 1ab084b.

Clock output
------------

.. figure:: datasheet_clock.png

   clk_out into 0.5 pF at tt and ss_hot, with 200 uA of motional current (clock bench,
   extracted). Drawn by ``bleu_quartz/datasheet.py`` from
   ``signoff run signoff/xo.toml`` in the clean-clone CI run of commit 1ab084b.

Regulator loop
--------------

The loop is broken at fb, and the .ac runs at the operating point with
the core at its start current. The margin row takes the worse of this start load and the
settled load, which the bench measures by tone injection in a transient with the motional
current held just under the corner's own equilibrium.

.. figure:: datasheet_loop_gain.png

   Regulator loop gain and phase at the start load at the five corners (ldo_loop bench,
   regulator schematic loaded by the extracted core and limiter). Drawn by
   ``bleu_quartz/datasheet.py`` from
   ``signoff run signoff/xo.toml`` in the clean-clone CI run of commit 1ab084b.

Phase noise
-----------

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase
noise is an estimate and never a measurement. The model bench takes the loop's noise near the
carrier from .noise at the operating point, where the core still carries its start current, and
shapes it by Leeson's formula with the loaded Q. The limiter adds its noise near the carrier as
additive noise, and its noise at the offset through the edge conversions of a tone-injection run.
The core's flicker noise, up-converted by the oscillation, is not included. The stretch row
``phase_noise_floor`` holds the total at 100 kHz, -142.1 (ss_hot) to -144.8 dBc/Hz (ff_cold)
against -145 dBc/Hz, which is missed and listed in signoff/pending.

The estimate leaves out paths that separate tone-injection runs on the schematic measured
(doc/records.rst, Phase-noise paths outside the model). At tt the amplitude regulator gives
-127.3 dBc/Hz, nearly all from the detector's input resistor, the bands at 2f0 to 10f0 folded
at the slicer -141.5 dBc/Hz, and the buffer's feedback resistors -154.6 dBc/Hz, so the whole
floor is near -127 dBc/Hz at tt and -128 dBc/Hz at ss_hot. The figure below shows the model's
parts only.

VDD and VREF reach the edges too (``make supply_noise``, schematic, tt, ss_hot and ff_cold).
For either alone to stay 6 dB under -145 dBc/Hz at 100 kHz, VDD noise must stay under
59 nV/rtHz and VREF noise under 21 nV/rtHz at every one of those corners. A VDD ripple of
2.6 mV peak at 1 MHz or 2.9 mV at 100 kHz gives a -60 dBc spur at ss_hot, the most sensitive
corner (3.0 ps/mV on the rising edges at 1 MHz).

.. figure:: datasheet_phase_noise.png

   Estimated L(f) at tt and ss_hot, total and its parts (model bench). Drawn by
   ``bleu_quartz/datasheet.py`` from
   ``signoff run signoff/xo.toml`` in the clean-clone CI run of commit 1ab084b.

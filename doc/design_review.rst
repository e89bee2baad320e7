Design review
=============

The plan was read against the specification by reviewers who took no part in it. They worked
concrete cases by hand and against the PDK's model cards, and no circuit was simulated. Each
finding below was fixed in the plan before design started. A second reading of the plan later
added the cases S1 to S3. The last column names the bench or the recorded run that now covers
each case.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - Start-up Rd at ss_hot with Nx = 1: 33.6 ohm of emitter resistance and a 2.25 mA knee
       halve Gm, so Rd is -99 ohm against -125.
     - npn13G2 with Nx = 4, Gm budgeted as gm/(1 + gm RE), start current near 0.7 mA or more.
     - ``rd_small_signal`` at every corner
   * - R2
     - serious
     - Started at 450 uA, a crystal with a dead core still rings for hundreds of microseconds,
       so the edge count cannot fail.
     - The motional branch starts at 200 uA, below every equilibrium, and the envelope growth
       over the last 4 us is a row. Trapezoidal integration, checked on a free-ringing crystal.
     - ``sustain``, ``sustain_typical``; the free-ringing run and the run with the core's gain
       removed in doc/records.rst
   * - R3
     - serious
     - The core and the limiter draw through current sources, so the pass device's 25 kohm sets
       the rail resistance and the output pole falls to 30 to 45 kHz, for 9 to 28 degrees.
     - The divider runs at about 0.4 mA and sets the rail near 2.7 kohm.
     - ``ldo_phase_margin`` at every corner
   * - R4
     - serious
     - The loop bench linearises at zero amplitude, where the core draws its start current. The
       settled load is never analysed.
     - ``ldo_loop`` takes the worse of the start and the settled load.
     - ``ldo_phase_margin``
   * - R5
     - serious
     - A base bias from a 1.1 V divider leaves the sink in triode at ss_cold with the rail 3 %
       low, which shunts C2.
     - The base resistor runs from VREG, so the emitter sits at 0.2 V or more.
     - ``rd_small_signal`` at ss_cold
   * - R6
     - serious
     - With VDDH up and VDD absent no tap is selected, and the rail can run towards VDDH, past the
       npn13G2 breakdown near 1.6 V.
     - A 1 Mohm rppd holds fb at the nominal tap when no gate conducts. The startup bench ramps
       VDDH 2 us before VDD.
     - ``ldo_startup_peak``, ``ldo_startup``
   * - R7
     - serious
     - Dipolar steps of 3 us against a 1 us regulator filter leave each step unsettled, and 16
       coarse steps miss the crossing.
     - Each step is held for seven filter time constants, with finer steps near the crossing.
     - ``motional_current``; the doubled-step run in doc/records.rst
   * - R8
     - minor
     - The clock bench's input ignored C0 and the pad, which take part of the crystal current.
     - The clock bench drives the whole circuit with the dipolar source at 200 uA.
     - ``duty_cycle``, ``duty_cycle_mismatch``
   * - R9
     - minor
     - A limiter gain of 5 to 8 a pair needs gm/ID beyond weak inversion at 85 C.
     - Pairs at gm/ID 15 to 20 and a gain of 3.5 to 4.5, both offsets in the duty budget.
     - ``duty_cycle_mismatch``
   * - R10
     - minor
     - A Miller loop held to VSS does not let the pass gate follow VDDH above the crossover.
     - Second stage and compensation referenced to VDDH.
     - ``rail_rejection`` (stretch)
   * - R11
     - minor
     - The CI estimate took the startup deck as the longest. The dipolar deck is.
     - Dipolar CPU time measured at tt before its steps were fixed, faults aimed at short rows.
     - CPU times in doc/records.rst
   * - R12
     - minor
     - The trim codes span -8 % to +6 %, not plus or minus 7 %.
     - Text corrected.
     - ``ldo_trim``
   * - S1
     - serious
     - With a 100 kHz crossover the OTA slews about 10 mV/us, so the rail is still far from
       1.2 V at the end of the startup bench and the peak row tests nothing.
     - A slew boost in the OTA that conducts only for large input differences. The startup
       bench keeps VDD at zero until 4 us and measures the rail there too. The rail still
       settles too slowly (up to 18 % low before VDD, 6 % low at 10 us at ss_hot), so the case
       stays open.
     - ``ldo_startup``, ``ldo_startup_peak``, ``ldo_startup_novdd``; both misses are listed in
       signoff/pending
   * - S2
     - minor
     - A PMOS pair with an NMOS mirror load holds the pass gate to VSS, so VDDH ripple is
       amplified (about +18 dB at 1 MHz).
     - The pair folds into a PMOS mirror on VDDH, followed by a PMOS second stage with its
       Miller capacitor referenced to VDDH. The rejection is now 24 to 26 dB, still short of
       30 dB because the pass gate's sink follows VDDH.
     - ``rail_rejection`` (stretch), listed in signoff/pending
   * - S3
     - minor
     - The limiter's bias resistor puts its own noise at 100 kHz on the gate, which moves the
       rising edges directly and limits the floor near -129 dBc/Hz.
     - The phase-noise estimate must add the noise at the offset frequency, through the edge
       slope, to the noise near 40 MHz. The model is not built yet.
     - ``phase_noise_floor`` (stretch), listed in signoff/pending

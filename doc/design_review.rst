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
       bench keeps VDD at zero until 4 us and measures the rail there too. The boost alone left
       the rail up to 18 % low before VDD, and the loop was redesigned under T1 below.
     - ``ldo_startup``, ``ldo_startup_peak``, ``ldo_startup_novdd``; the remaining miss before
       VDD at ss_cold is listed in signoff/pending
   * - S2
     - minor
     - A PMOS pair with an NMOS mirror load holds the pass gate to VSS, so VDDH ripple is
       amplified (about +18 dB at 1 MHz).
     - The pair folds into a PMOS mirror on VDDH, followed by a PMOS second stage with its
       Miller capacitor referenced to VDDH. After the loop redesign of T1 the rejection was
       27.8 dB at ss_hot, because the pass gate's sink followed VDDH through the bias resistor.
       The bias current is now filtered (doc/design_notes.rst, Regulator), which gives 35.6 dB
       at ss_hot.
     - ``rail_rejection`` (stretch)
   * - S3
     - minor
     - The limiter's bias resistor puts its own noise at 100 kHz on the gate, which moves the
       rising edges directly and limits the floor near -129 dBc/Hz.
     - The phase-noise estimate must add the noise at the offset frequency, through the edge
       slope, to the noise near 40 MHz. The bias networks were changed under T3 below. The
       model bench adds both, and its estimate is -142.1 to -144.8 dBc/Hz over the corners.
     - ``phase_noise_floor`` (stretch), listed in signoff/pending

Review of the first cut
-----------------------

A second review read every netlist and bench of the first cut, ran ``.ci/run`` on a clean clone,
saved the startup deck's inner nodes at ss_hot, and read the dipolar tables of all five corners
step by step. Its findings are T1 to T7. A proposed change of the regulator's architecture was
then reviewed by a reviewer who took no part in the regulator's design, with scratch
simulations of its own. Those findings are L1 to L7. All figures are from schematic
simulation, and doc/records.rst gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - serious
     - The regulator loop behaves as one slow pole. Its crossover was 15.8 to 37 kHz at the start
       load, so the rail settled with a time constant near 5 us: 5.97 % low at 10 us at ss_hot,
       and 7.6 to 18.4 % low before VDD arrived. The core's references hang on VREG, so the
       plant is not one pole, and 400 pF had been added to stop a ring at ss_cold.
     - OTA tail 4 to 16 uA with the mirrors scaled, 9 pF Miller capacitor with a 30 kohm zero
       near 590 kHz, 150 pF on the rail. The ring at ss_cold was the core's own amplitude loop
       near 1.7 MHz, fixed in the core (T2), so the 400 pF went. ``ldo_loop`` now prints both
       crossovers, with tones from 50 kHz to 3.525 MHz in steps of at most 1.5. The rail before
       VDD is still 3.30 % low at ss_cold (L7), so that row stays open there.
     - ``ldo_phase_margin``, ``ldo_startup``, ``ldo_startup_novdd`` at every corner; the miss
       at ss_cold is listed in signoff/pending
   * - T2
     - serious
     - At ff_hot Rd was still -13.7 ohm at 1 mA and the equilibrium sat where Rd moved 6 ohm per
       100 uA, so a crystal under about 14 ohm would run past 1 mA. The equilibrium spread from
       397 to 749 uA.
     - Sink mirror 32:1, so the saturated detector has only a small reference to absorb, and a
       detector held a fixed fraction of a VBE under its replica, which offsets the growth of VT
       when hot. The detector coupling fell from 1 pF to 0.25 pF, which removed a 2 MHz ring.
     - ``regulator_authority`` (new project row), ``motional_current``, ``rd_small_signal``,
       the frequency goals
   * - T3
     - serious
     - The limiter's bias resistors put their full noise on the gates at 100 kHz. The review
       estimated -157 dBc/Hz from the first pair's bias, -145 dBc/Hz from the second pair's and
       -144 to -147 dBc/Hz from the pairs near 40 MHz.
     - Second pair's bias 100 kohm to 10 kohm with 2 pF coupling, input bias 25 kohm with 3 pF,
       first pair 80/0.5 um at 300 uA. Tone injection is now product code
       (``bleu_quartz/injection.py``, ``make limiter_noise``). The total is -145.5 dBc/Hz at tt
       and -143.7 dBc/Hz at ss_hot, so the case stays open. A 600 uA first tail gave 1 dB more
       but stopped the power-up run at ff_cold.
     - ``limiter_noise`` in doc/records.rst, listed in signoff/pending
   * - T4
     - minor
     - Every bench raised VDDH first.
     - ``power_order`` raises VDD at 0 to 1 us and VDDH at 2 to 3 us, with the crystal started
       at 200 uA.
     - ``power_order_peak``, ``power_order_rail``, ``power_order_sustain``
   * - T5
     - minor
     - CI took 27 to 39 minutes, and the 16-step dipolar deck took about 15 minutes a corner.
     - Nine steps of 4.2 us, 50 uA apart from 350 to 500 uA where every corner crosses, with the
       1 mA step kept. The doubled-step run on the whole circuit moved nothing measurable.
     - CPU times and the doubled-step run in doc/records.rst
   * - T6
     - minor
     - The loaded regulator was written out in three benches.
     - ``loaded_regulator`` in benches/board.inc.
     - ``ldo_loop``, ``ldo_psrr``, ``ldo_trim``
   * - T7
     - minor
     - The locked limits of the drawn core and limiter were missing from the project.
     - Copied into signoff/.
     - ``signoff lock``
   * - L1
     - serious
     - The proposal biased the OTA tail from a constant-gm reference to raise gm1 at ss_hot. At
       ss_hot the input pair has 88 mV above vdsat and gm/ID of 6.3, so gm1 grows only as the
       square root of the tail, and 1.5 times the tail made the error before VDD worse (4.17 %
       against 3.80 %).
     - The change was not built.
     - none, proposal rejected
   * - L2
     - minor
     - From .op, gm1 and the pass gm spread 5.2 and 4.8 dB over the corners and the rail
       impedance takes back 7.3 dB, so even an ideal constant-gm bias gains at most 3.3 dB at
       ss_hot.
     - As L1.
     - none, proposal rejected
   * - L3
     - serious
     - The constant-gm reference had no designed start-up. With the tail dead, the rail rested
       on the slow boost alone (6.0 % low at ff_cold) and nothing else would fail.
     - As L1.
     - none, proposal rejected
   * - L4
     - minor
     - The proposal claimed 60 degrees or more away from ff_cold, while ss_cold settled had
       57.2 degrees.
     - ``ldo_loop`` is run at all five corners with the final loads.
     - ``ldo_phase_margin``
   * - L5
     - minor
     - With VDD absent the PMOS halves of the tap switches conducted with gate and well at 0 V,
       which pulled fb between tap3 and tap4 and cost 1.53 % of rail at ss_cold and 0.37 % at
       ss_hot.
     - The tap-select inverters and the PMOS wells moved to VREG, so every switch is off without
       VDD and the hold resistor alone sets fb.
     - ``ldo_startup_novdd``, ``ldo_trim``, ``ldo_trim_mismatch``
   * - L6
     - minor
     - The proposal's runs used a core that its own clone did not hold.
     - Every run in doc/records.rst is made on the committed circuits.
     - doc/records.rst
   * - L7
     - serious
     - The start ramp of the core's sink copies the rail's own rise, because the core's and the
       limiter's references hang on VREG. References fed from a rail-independent ramp gave
       2.05 % before VDD at ss_hot, but 47 degrees at ff_cold.
     - Not built. It needs a VDDH port on xo_core and xo_limiter and a new compensation, as its
       own reviewed change.
     - listed in signoff/pending

Review of the signed-off macro
------------------------------

A third review took the macro with every row built and signed off, ran the whole CI on a
clean clone, read the netlists, benches, model and records, and measured conversions in
scratch runs. Its findings are V1 to V5 and W1 to W4. The phase-noise findings (V1, V3, V4,
W2, W3 and W4) need the whole estimate first and are answered by the phase-noise work that
follows, so their last column names no bench yet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - serious
     - The sink-gate filter (XRF, 200 kohm) passes its own noise to the sink at 100 kHz, which
       moves Rd and the base phase. 1.53 rad/V through XRF gives -144.1 dBc/Hz alone
       (schematic, tt), and VREG noise reaches the same node through the VREG-fed references.
     - The regulator's path is added to the estimate, then the sink gate is quieted at the
       same 0.6 us.
     - measured by ``make regulator_noise`` (-127.3 dBc/Hz at tt, XRDET the largest), not yet
       in the estimate; ``phase_noise_floor`` stays in signoff/pending
   * - V2
     - serious
     - ldo_loop held the core at 450 uA for its settled load, above every corner's
       equilibrium, where the core's gain is already cut. Below the equilibrium the settled
       margin fell (64.5 degrees at 380 uA at tt on the schematic).
     - The bench finds each corner's own equilibrium in the same transient and holds the
       motional current where Rd is 5 ohm under -Rm (``equilibrium_drive`` in benches/board.inc).
       It prints the held current and refuses a hold above the equilibrium.
     - ``ldo_phase_margin``; the held currents against the dipolar equilibria in
       doc/records.rst
   * - V3
     - serious
     - The slicer folds the noise at 2f0, 3f0 and above onto the offset, about 4.6 times the
       power at f0 alone (tones at k x 40 MHz + 100 kHz, schematic, tt).
     - The folded bands are added to the estimate and checked by a seeded transient.
     - measured by ``make limiter_folding`` (4.10 times the k = 1 term at tt), not yet in the
       estimate and no seeded transient; ``phase_noise_floor`` stays in signoff/pending
   * - V4
     - serious
     - The set amplitude was set aside as a lever on a ground that the records contradict: Rd
       is flat at the passive floor from 500 uA up, so the set point can rise about 1.4 times
       before the 1 mA row binds.
     - Both levers are tried on the whole estimate, and the pending reason is rewritten from
       what is run.
     - not yet; ``phase_noise_floor`` stays in signoff/pending
   * - V5
     - checked
     - ldo_psrr linearises at the start load. A tone on VDDH with the core at its equilibrium
       gave 33.9 dB at tt and 31.4 dB at ss_hot on the schematic, against 32.4 and 27.8 dB by
       .ac, so the start load was the worse.
     - None to the bench. ``make psrr_settled`` repeats the tone at the equilibrium on the
       final regulator.
     - ``rail_rejection``; the settled figures in doc/records.rst
   * - W1
     - serious
     - CI took 97 minutes and about 470 CPU-minutes on eight cores, and the regulator fault
       alone reran the twelve-tone ldo_loop at five corners.
     - The fault moved to the start-load .ac bench ``ldo_block_loop`` (project row
       ``ldo_start_margin``). The drawn blocks are simulated from Magic's netlists with each
       device's fingers merged, and the loop, clock, limiter, dipolar and trim runs are cut to
       what their records need.
     - CI wall and CPU time in doc/records.rst
   * - W2
     - minor
     - No figure states the jitter that the PLL receives (1.3 to 1.5 ps rms from 12 kHz to
       10 MHz before V1 and V3).
     - The model prints the jitter integrated from 12 kHz to 20 MHz.
     - not yet
   * - W3
     - serious
     - VREF's noise reaches the edges through VREG and the core's references (1.70 rad/V,
       schematic, tt), so the bandgap must stay under about 14 nV/rtHz at 100 kHz.
     - The estimate counts VREF's path and the datasheet gives the VREF noise allowed.
     - measured by ``make supply_noise`` (51.6 nV/rtHz for -145 dBc/Hz at tt); not yet in the
       estimate or the datasheet
   * - W4
     - serious
     - The buffer's delay follows VDD by about 1 ps per mV (10 mV at 1 MHz, schematic, tt).
     - VDD's path in the estimate, and the sensitivity cut with the buffer on VDD.
     - measured by ``make supply_noise`` (1.40 ps/mV at 100 kHz at tt with the final buffer);
       not yet cut

Review of the bias filter and the kick
--------------------------------------

A fourth review ran the whole CI on a clean clone after the regulator's bias was filtered
against VDDH ripple and given a start-up kick, read the changed circuits and benches, and ran
the cases below on the schematic in scratch copies. It looked for faults at limits and mode
changes of the regulator. Its findings are X1 to X4.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - X1
     - serious
     - A VDDH dip with the crystal running, 0.2 us edges and 0.8 us at the dip level, VDD on.
       A dip to 1.5 V put 1.83 V on the rail at ff_cold and 1.77 V at ss_cold, and a dip to 1.0
       V 1.60 V at ss_cold. In dropout the pass-gate sink kept the pass device on while the OTA
       had neither headroom nor bias, and the kick stayed off because its RC node had not
       fallen far enough.
     - The pass device is held off whenever the loop cannot steer it, and the rail comes back
       through a soft start (doc/design_notes.rst, Regulator). Project rows on a dip bench at
       every corner.
     - ``dip_peak`` and ``dip_recovery`` on power_order at every corner; ``make dip_sweep``
       before and after in doc/records.rst
   * - X2
     - minor
     - A 100 us VDDH ramp with VDD absent peaked the rail at 1.316 V at ss_cold.
     - The fix of X1. The peak recorded at ss_cold and ff_cold with VDD absent and with VDD
       first.
     - ``make slow_ramp``, doc/records.rst
   * - X3
     - checked
     - A fast in-range VDDH step fires the kick and bypasses the bias filter. From 2.97 to 3.63 V
       in 0.5 us and back at ff_hot the rail stayed between 1.196 and 1.224 V.
     - None.
     - a run of the dip deck in doc/records.rst
   * - X4
     - minor
     - ``ldo_startup_novdd`` reads the rail from 3.5 to 4 us, while the kick may still hold the
       bias a quarter high, which a slow ramp never does. The row was met by 0.16 % on the
       schematic.
     - Say whether the kick is still on in the window, and read the rail with a slow ramp's
       bias or record why the two agree.
     - ``ldo_startup_novdd``; the kick and the slow ramp's rail in doc/records.rst

Reviews of the buffer at rest
-----------------------------

The slow ramp with VDD first showed the buffer running free at 26 MHz with its input at rest
(doc/design_notes.rst, Clock path). A first fix biased both inputs from the midpoint of the two
phases. A fifth review, with no part in that change, read it and ran the cases below on the
schematic buffer with the extracted core and limiter, in a scratch copy, with benches of its
own for the ramp, the held state and VDD. It did not run power_order, startup or the slow
ramp, the ramp at ff_hot, the held state at the ss corners, or mismatch on its own benches.
Its findings are Y1 to Y6. The CI run of that form then showed the limiter's tone conversions
1.5 times higher, so the midpoint bias was replaced by a latch one stage later, which a sixth
review read (Z rows below).

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - Y1
     - minor
     - Two comments in the buffer were wrong. Each input sees 50 kohm to a midpoint that moves
       0.020 V peak to peak while the input moves 0.542 V (ss_cold, 200 uA), not 100 kohm, and
       the coupling comment still spoke of a feedback resistor.
     - Comments restated. The midpoint network was later removed.
     - none needed
   * - Y2
     - minor
     - Below about 0.7 V of VDD the latch sits at its balance point and clk_out follows VDD. With
       VDD ramped over 4 us and dipped to 0.5 V at ff_cold, clk_out rose with VDD to 0.69 V,
       fell at 0.70 V, and rose to 0.5 V once in the dip: one pulse a supply event, never a
       run of edges. Which state it settles in is set by the loads of the two phases.
     - None for the midpoint form. The final form gives one-off pulses at supply events (Z3).
     - ``quiet_clock`` covers the held state with VDD up
   * - Y3
     - checked
     - Start-up from a still crystal, the motional current ramped from 0 to 200 uA over 4 us.
       The first full-swing edge came at 15.9 uA (ss_cold), 32.1 uA (ss_hot) and 8.2 uA
       (ff_cold), at least six times under 200 uA, with no runt pulse and no edge lost after
       it. The hysteresis is about 0.08 V at the input against 0.27 V of drive at 200 uA.
     - None.
     - a scratch-copy bench, not kept in the project
   * - Y4
     - checked
     - Duty 48.94 to 49.36 % at the four outer corners, 48.57 to 49.42 % over 30 mismatch
       samples at ss_cold and at ff_cold, 50.12 and 50.98 % at 1 mA, and the slowest edge
       160.1 ps (fall, ss_hot).
     - None.
     - ``duty_cycle``, ``duty_cycle_mismatch``, ``rise_time``, ``fall_time``
   * - Y5
     - checked
     - A 10 mV, 1 MHz tone on VDD at tt moved the edges by 0.94 ps/mV (rising) and 1.59 ps/mV
       (falling), against 1.30 and 1.60 with the buffer before.
     - None from this change. The sensitivity is W4, still open.
     - not yet
   * - Y6
     - checked
     - The limiter's swing is 0.546 V at outp and 0.542 V at the input (ss_cold, 200 uA). With
       the input at rest the buffer draws 24 uA at ss_cold, 37 uA at ss_hot and 158 uA at
       ff_cold from VDD, nearly all in the two inverters held at their switching points, as
       before the change.
     - None for the midpoint form. The final form draws more (Z2).
     - a scratch-copy bench, not kept in the project

The sixth review read the final form, with the cross-coupling on a second pair of inverters,
and ran the clock bench at the four outer corners and benches of its own for a ramp of the
motional current, the held state and a VDD tone, on the schematic buffer with the extracted
core and limiter in a scratch copy. It did not run mismatch at the outer corners, the model
bench at another corner, startup, power_order, the slow ramp, or VDD tones at the fast
corners. Its findings are Z1 to Z6.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - Z1
     - minor
     - The second inverters add delay that follows VDD. A 10 mV, 1 MHz tone on VDD at 200 uA
       moved the rising edges by 1.89 ps/mV at tt and 3.41 ps/mV at ss_hot (falling 1.25 and
       2.53), against 1.30 at tt for the buffer before and 0.94 for the midpoint form, all by
       the same fit.
     - None here. The edges' VDD sensitivity is W4, which needs a cut to 0.1 ps/mV, far beyond
       what the second stage adds.
     - not yet
   * - Z2
     - minor
     - With the input at rest both phases sit at the second inverters' switching point, so
       both pairs conduct. The buffer draws 292.6 uA at ff_cold and 61.8 uA at ss_hot at rest,
       against 87.0 and 55.3 uA while running at 200 uA, and 158 uA at ff_cold for the midpoint
       form.
     - None. No row limits the idle current, and the running current is within the buffer's
       budget. The datasheet gives both.
     - a scratch-copy bench, not kept in the project
   * - Z3
     - minor
     - One-off full-swing pulses on clk_out at supply events with the input at rest (ff_cold):
       63 ns as VDD returns from a dip to 0.5 V with a 50 ns edge, 49 ns as VDD returns from
       0 V in 10 ns, and two pulses of 231 and 85 ns as VDDH rises over 0.5 us. None keeps
       going.
     - None. The datasheet says that clk_out can pulse once at a supply event.
     - a scratch-copy bench, not kept in the project
   * - Z4
     - checked
     - Start-up from a weak crystal, the motional current ramped from 0 to 20 uA over 3 us and
       on to 200 uA. The first edge came at 4.12 uA at ss_hot (one stretched first period) and
       0.91 uA at ff_cold, with no runt pulse and no edge lost up to 200 uA.
     - None.
     - a scratch-copy bench, not kept in the project
   * - Z5
     - checked
     - Clock bench at the outer corners: duty 49.07 to 49.75 %, slowest edge 158.8 ps (fall,
       ss_hot).
     - None.
     - ``duty_cycle``, ``rise_time``, ``fall_time``
   * - Z6
     - checked
     - Held state at ff_cold: clk_out moved 1.2 uV peak to peak during a 4 us VDD ramp and
       17 pV once held. No path leads from the latch back to the inputs.
     - None.
     - ``quiet_clock``

Design notes
============

Each entry is a design failure met on the way, its cause and its fix. Figures name the run
that made them and say whether they come from the schematic or the extracted layout.

Core and amplitude regulator
----------------------------

- **Regulator loop oscillated under a fixed motional current.** With a 0.3 us filter (100 kohm,
  3 pF) and a strong detector, the base amplitude at a fixed 550 uA swung by 30 % at about
  1 MHz in the dipolar run of the core alone (ideal 1.2 V rail, tt). The detector, the filter
  and the slow self-bias of the emitter and base nodes form a loop with too much gain for one
  fast pole. We raised the filter to 0.6 us (200 kohm, 3 pF). The envelope then settles within
  one step, and a run with every step held twice as long moved Rd by less than 1 ohm.
- **MOS detector rectified too weakly.** An sg13_lv NMOS detector (40/0.15 um) in moderate
  inversion raised its mean current only from 58 to 93 uA at 106 mV of swing, so the sink
  was never cut far enough and the equilibrium sat near 850 uA. We replaced it with an
  npn13G2 (Nx = 1), whose mean current grows as I0(A/VT), with a diode replica setting its
  idle current.
- **Detector bias walked off.** With 500 kohm from the replica, the rectified base current
  of the npn detector pulled its own bias down by up to 170 mV, and the 2 pF on the reference
  node let that node swing 350 mV peak to peak, so the mirror followed neither average. We
  cut the bias resistor to 50 kohm and put 10 pF on the reference node. The equilibrium then
  fell from about 850 to 555 uA at tt.

- **Regulator lost its authority when hot.** With an 8:1 sink mirror the saturated detector
  could pull gref only to 0.16 V at ff_hot, so the sink still passed about 100 uA at 1 mA of
  motional current, and Rd there was -13.7 ohm (dipolar, ff_hot). The mirror is now 32:1, so the
  detector only has to absorb a small reference and gref falls to 63 to 76 mV. The detector
  sits 3.7 % of a VBE under its replica (XRDN), an offset that shrinks as VBE falls when hot and
  so offsets the growth of VT. Rd at 1 mA is now +2.3 to +4.9 ohm and the equilibrium 411 to
  445 uA over the five corners (dipolar, every corner).
- **Detector coupling rang near 2 MHz.** The base steps with the emitter whenever the sink
  current moves, and 1 pF into 50 kohm passed that step to the detector as if the amplitude had
  changed. The core's amplitude loop then rang at 1.6 to 2 MHz (ff_cold and ss_cold) and carried
  the ring onto the rail. 0.25 pF into 25 kohm puts the high-pass corner near 25 MHz, and the
  ring is gone from the dipolar steps and from the rail.

Regulator
---------

- **Rail overshoot on a load step.** With the plan's pass-stage gain the OTA's unity-gain
  frequency fell to a few kHz, and the drop of the core current as the oscillation settles
  lifted the rail by 0.3 to 0.4 V (up to 1.59 V) before the loop caught up. We lowered the
  loop gain with a long, low-gm input pair and a pass device at 0.7 V of overdrive, and added
  a dead-zone slew boost.
- **Slew boost never engaged.** Taken from the main low-gm/ID pair, the boost's dead zone was
  about 0.3 V at the rail. A separate weak-inversion sense pair now steers its tail within
  about 0.1 V, and each side passes only its current above 0.7 of the tail (about 30 mV at fb).
- **Settled-load loop gain misread.** At the settled load the rail was still moving by about
  1 mV in the measurement window, which swamped single-run tone readings. The ldo_loop bench
  now injects 3 mV tones, repeats the run without tones and subtracts it, and starts the tones
  at 25 kHz because the crossover at ss_hot is near 30 kHz.
- **Rail oscillation at ss_cold.** With 200 pF on the rail and a 10 pF Miller capacitor, the
  settled core load made the rail ring at 300 to 475 kHz with up to 400 mV peak to peak, and
  400 pF was fitted to stop it. The ring came from the core's amplitude loop near 1.7 MHz
  (detector coupling above), not from the regulator. With the core fixed, the first-cut
  regulator on 200 pF no longer rings, and the output is back to 150 pF.
- **Loop was one slow pole.** A 4 uA tail into a 3/24 um pair left 7.6 dB of loop gain at
  100 kHz (tt), and the crossover sat at 16 to 37 kHz, so the rail settled with a time constant
  near 5 us. An intermediate set of values with the Miller zero near 230 kHz left the loop gain
  flat at 2 to 7 dB from 100 kHz to 1 MHz, a slow doublet. The tail is now 16 uA into a 24/3 um
  pair with the mirrors scaled by four, the Miller capacitor 9 pF with a 30 kohm zero near
  590 kHz, and the rail 150 pF. A slew boost four times stronger made ss_hot worse (1.71 V peak)
  and was not kept.
- **Tap switches conducted without VDD.** With VDD absent the PMOS halves of the tap switches had
  gate and well at 0 V and the taps at 0.6 V, so all eight conducted and fb sat between tap3 and
  tap4. The rail settled 1.5 % low at ss_cold on that alone. The select inverters and the PMOS
  wells now sit on VREG, so every switch is off without VDD and XRHOLD sets fb. At ss_hot the
  rail error before VDD fell from 3.59 to 2.64 % (startup, ss_hot).
- **Rail still following the load ramp before VDD.** The core's start sink and the limiter's
  tails take their references from VREG. Once the rail arrives, the sink ramps up behind its
  0.6 us filter and pulls the rail down, and the OTA follows that ramp with a velocity error of
  Cc S / gm1. At ss_cold the rail is still 3.3 % low 2.5 us after VDDH settles. More gm1/Cc is
  capped by the phase margin at ff_cold. A constant-gm tail was proposed and rejected in review
  (doc/design_review.rst, L1 to L3). The next step is to feed those references from VDDH (L7).
- **Trim error over mismatch.** Small mirrors gave up to 9.8 % of rail error after trim, because
  mirror errors divide by the small gm of the input pair. Low-gm/ID mirrors (2/16 and 4/16 um)
  and a 3/24 um input pair bring the worst of 30 samples to 1.56 %.
- **Code 4 low.** Code 4 sat 0.6 % low until the top resistor of the divider was lengthened.
- **Rejection traded for start-up.** The 20 uA sink on the pass gate (XM10) and the tail both
  take their current from the bias resistor, so VDDH ripple moved the second stage's current and
  the rejection at 1 MHz was 27.8 dB at ss_hot. With each group of VDDH terminals driven alone
  (ldo_psrr deck, ss_hot, extracted core and limiter), the ripple reached the rail at 0.092 V/V
  through XM10 and 0.069 V/V through the tail, nearly in opposite phase and 0.028 V/V together.
  The second stage and the pass device left 0.012 V/V, the fold mirror 0.006 V/V and the
  sources of the tail and its reference 0.004 V/V. The core and the limiter add no path of
  their own, and their conductance on the rail helps: as ideal sinks they would leave 22.5 dB.
- **Bias filter delayed the rail.** A 1 us RC filter on the sink's gate gave 32.7 dB but held the
  pass gate high for 1.5 us at power-up. The bias resistor is now split, with 10 pF on its tap,
  which filters the current of every mirror and adds no resistor in series with their gates.
  Filtered alone, the bias rose 1 us late after the 1 us VDDH ramp, and the rail peaked at
  1.59 V with 8.1 % of error before VDD (startup, ss_cold). XMKICK shorts the upper part of the
  string while an RC copy of VDDH trails the ramp. With an even split the bias ran at twice its
  value during the kick, the input pair left saturation and the rail stalled near 1.0 V (3.9 %
  before VDD at ff_hot). A 1:4 split limits the excess to a quarter. The rejection at 1 MHz is
  now 35.6 dB at ss_hot and 40.3 to 43.6 dB at the other corners. What is left at ss_hot is
  the pass device's output conductance against the rail. A 120/1.5 um pass device gave 40.2 dB
  there but moves the loop's poles, and was not kept.

- **Settled load read above every equilibrium.** ldo_loop held the core at 450 uA for its
  settled load, above the 385 to 410 uA where the corners settle, so the core's gain was
  already cut and the plant was one that no corner runs in. The bench now finds the corner's
  own equilibrium in the same transient (three coarse levels and two false-position levels of
  the ``equilibrium_drive`` source), holds the current where Rd is 5 ohm under -Rm and injects its
  tones there. In the CI run of commit 17fcdd9 the settled margin is 63.5 to 71.8 degrees at
  371.9 to 395.6 uA, against 66.5 degrees at tt and 57.6 degrees at ff_cold at 450 uA in the old
  deck, so the start load (53.7 degrees at ff_cold) still sets the row.
- **Trim search reached the rail only by the transient fallback.** At ss_cold the operating
  point of ldo_trim converged through ngspice's transient fallback for code 7 (extracted) and
  codes 5 and 7 (schematic). The tap-select inverters sit on VREG but their inputs reach only
  VDD, so with a strong PMOS the selected switch opened once VREG rose a threshold above VDD,
  and the loop then drove the rail higher. Gmin stepping passes through that branch and
  stalled near 2e-7 S. The inverter PMOS is now 0.5 by 2 um, weak against its NMOS, so the
  selected output stays below 30 mV with 2.5 V on VREG, and every operating point converges
  without the fallback at every corner and in the 30 samples at ss_cold. The trim errors did
  not change.

- **Rail to 1.9 V after a VDDH dip.** In dropout the loop drove the pass gate towards vss, the
  OTA and the sink lost their headroom, and nothing turned the pass device off before VDDH came
  back. A dip to 1.25 V for 0.8 us with 0.2 us edges then put 1.89 V on the rail at ss_cold, and
  a 3 us dip 2.07 V (``make dip_sweep`` on the regulator of commit 3b0e0b3). A comparator on
  VDDH/3.5 against vref now asserts hold below 2.1 V of VDDH and releases it at 2.25 V. Hold
  pulls the pass gate to VDDH through XMHOFF and empties the soft-start capacitor. With hold set
  at 1.75 V a dip to 1.75 V still gave 1.500 V at ss_cold, because the loop has already lost the
  gate there, so the threshold sits at 2.1 V.
- **Released straight onto vref, the loop overshot.** With hold acting on the OTA output and
  the loop given vref at once on release, the OTA slewed the gate down in saturation and the
  rail reached 1.52 V after a dip to 1.5 V at ss_cold. A soft start was added: XCSS charges
  from the release, and a quarter-size input beside vref in each pair makes the loop regulate
  fbin to the lower of ss and vref.
- **Hold on the OTA output defeated the soft start.** With hold still pulling the OTA output
  to vss, the OTA first had to climb about 1.2 V through the 9 pF Miller capacitor and the gate
  then had to fall about 1.5 V before the pass device conducted. By then ss had passed vref and
  the rail reached 1.52 V again. Hold now acts on the gate alone, and the OTA is free to follow
  ss from the release.
- **No operating point with weak pull-ups.** Two kinds of node left gmin and source stepping
  without a path, so that ldo_psrr at ss_hot and ldo_block_loop at ff_cold and tt fell back to
  the transient operating point, which left the 1 F break capacitor of ldo_block_loop at 0 V,
  so fbin was 0 and no crossover was found. The first was a 0.5 uA pull-up on hold together with
  the hysteresis, the second a node between two PMOS in series that were both off. The pull-up
  is gone, the inverted hold comes from a CMOS inverter, and the current source of the kick's
  soft-start path sits on VDDH with its switch below it. Both benches converge directly at every
  corner.
- **Soft start against the rail before VDD.** The soft start delays the rail at power-up, and
  with it the core's start load. With VDD absent, XCHOLD (2 pF) and XRHOLD (1 Mohm) kept a
  memory of every rail transient for 2 us, so the rail error in the 3.5 to 4 us window of
  ``ldo_startup_novdd`` rose to 5.2 % at ss_cold. XRHOLD is now 250 kohm. At 100 kohm the error
  at ss_hot rose again, to 3.2 %. With the new regulator ldo_trim's worst corner moved from 0.85
  to 0.93 % (ss_hot) and its worst of 30 mismatch samples from 1.04 to 0.99 %. XRHOLD's share
  of that was not run apart.
- **Slow ramp overshot on the soft start.** A 3 uA soft start gave the window 2.4 % and 2.7 %
  at ss_cold and ss_hot, but on a 100 us VDDH ramp the release comes at 2.25 V, where the loop is
  slow, and the rail reached 1.71 V at ss_cold. A 1 uA soft start gave 1.25 V there and 3.5 %
  in the window. The soft start now runs at 1 uA, and 6 uA more while the kick is on, which only
  a fast VDDH edge gives: 1.25 V on the slow ramp and 2.6 % in the window (startup, ss_hot).
- **Deep dips skipped the hold.** Below about 1.5 V of VDDH the comparator has no headroom, so
  after a dip to 0.5 V hold never asserted on the fast return, ss was still charged near 0.75 V,
  and the rail reached 1.40 V at ss_cold. XCHK (50 fF from VDDH to hold) lifts hold on such an
  edge until the comparator decides. At 0.1 pF it held the release back at power-up and the
  window's error rose to 3.0 %.
- **Rejection through the soft-start node.** Charged to VDDH, ss carried VDDH's ripple onto the
  gates of the soft-start inputs, and the rejection at 1 MHz fell from 35.6 to 34.9 dB at ss_hot
  with a 2 uA source. Two diode-connected NMOS now stop ss near 1.5 V, well above vref and away
  from VDDH, and the rejection is 35.57 dB.

Regulator loop poles
--------------------

The loop is broken at fb, and the rail returns through the tap divider (beta near 0.5).

- Dominant pole: the first stage's output resistance against Cc, multiplied by the second
  stage. The loop gain at 1 Hz is 100 to 105 dB, so the loop is an integrator from a few Hz up,
  with the coefficient gm1 gm_pass beta / Cc.
- Miller zero: 30 kohm with 9 pF, near 590 kHz, below the output pole at every corner.
- Output pole: 150 pF against the loaded rail. At the start load the rail is 350 to 800 ohm
  (open-loop .ac of the loaded rail), so the pole is at 1.3 to 3 MHz. At the settled load the
  detector makes the sink fall as the rail rises, the rail rises to 1.2 to 7 kohm at low
  frequency, and the pole falls to tens of kHz.
- Load doublet: the core's sink filter (200 kohm, 3.3 pF, near 250 kHz) makes the core look
  partly inductive, and the rail impedance rises 10 to 25 % towards 300 kHz. The Miller zero
  covers it.
- Higher poles: the pass gate against the second stage, and the nulling resistor against the
  ota node. Together they cost about 30 degrees at 3 MHz.

ff_cold has the highest start crossover (about 3 MHz) and the least margin, so it caps gm1/Cc.
ss_hot has the least loop gain at 100 kHz. The crossovers and margins of the final circuit are
in the README.

Clock path
----------

- **First pair gm/ID too low.** A 20/1 um pair gave gm/ID of 13 at 50 uA. At the same area,
  28/0.7 um gives 16.7.
- **Second pair gain too low.** 0.5 pF interstage capacitors lost 23 % of the signal into the
  second pair's 150 fF of gate, for a gain of 2.4 to 3.1. 1 pF capacitors and a 40/0.5 um pair
  give 4.0.
- **Buffer duty of 51.3 % from a symmetric input.** The self-biased inverter sat at 0.46 of VDD,
  and the feedback resistor turns that offset into duty error. At L = 0.3 um a P/N ratio of 4.4
  holds the switching point at 0.49 to 0.50 of VDD at every corner.
- **Slow edges at ss_hot.** A 12/36 um last stage gave 231 ps falls. The last stage is now
  20/50 um, with the taper re-sized.
- **Buffer ran free with its input at rest.** The weak cross-coupling sat on the outputs of
  the two self-biased inverters, and with their feedback resistors it made a latch that its own
  RC kept undoing. With VDD on and VDDH absent, clk_out ran at 26 MHz and 1.49 V peak to peak
  at ff_cold. A PLL would take that for a clock, and its swing, coupled back onto the
  unpowered limiter, stopped the slow-ramp run with VDD first in the core npn13G2 at both cold
  corners. The cross-coupling now sits on a second pair of inverters, one stage later, which
  nothing feeds back to the inputs, so it holds clk_out until the limiter drives it
  (``quiet_clock`` on power_order).
- **A midpoint bias cost noise at the offset.** The first fix kept the latch where it was and
  biased both inputs from the midpoint of the two phases in place of each inverter's own
  output. It held clk_out at rest, but each input no longer followed its own output at low
  frequency, so the buffer stopped correcting duty there, and the limiter's tones reached the
  edges 1.5 times as strongly (0.71 to 1.06 rad/V through the first pair's bias at tt, model
  bench in the CI run of 18b84d3). The estimate at 100 kHz went from -143.5 to -142.8 dBc/Hz at
  tt, the worst corner to -141.4 dBc/Hz at ff_hot, and that run's startup bench stopped at
  ff_cold. With the latch
  one stage later the inputs keep their own feedback, and the conversions are 0.73 and 1.50
  rad/V at tt, against 0.71 and 1.43 before.
- **Failed measures in the clock bench.** Measures written as ``.meas ... param=`` were
  evaluated again after the control block and printed as failed. All measures now run in the
  control block, each preset to -1, and no figure is printed when an edge is missing.

- **Bias networks set the limiter's noise.** Each pair's bias resistors put their whole thermal
  noise on the gates at 100 kHz, and the slicing turns it into edge timing. The second pair's
  bias fell from 100 to 10 kohm with 2 pF coupling, the input bias from 50 to 25 kohm with 3 pF,
  and the reference node has 10 pF. The pairs' own noise near 40 MHz is then the largest term,
  so the first pair grew to 80/0.5 um.
- **A 600 uA first tail stopped the power-up run.** Its reference hangs on VREG, so the extra
  current adds to the load ramp at power-up. With 600 uA the startup bench stopped at ff_cold
  with 'timestep too small' at 7 us, and the rail error before VDD was 3.32 % at ss_cold. At
  300 uA the run completes at every corner, for 0.9 dB more limiter noise at tt.

Layout
------

- **One MIM plate may not exceed 5625 um2.** The 10 pF reference capacitor of the core (XCREF)
  and the limiter's reference capacitor (XCB1) were single 81.6 um plates. The kit's PCell drew
  them without complaint, but the DRC deck refused them under MIM.g. Each is now two units of
  the same total (57.7 um squares in the core, 40.8 by 81.6 um in the limiter), written with
  m=2 in the schematic.
- **Base-to-emitter coupling in the first core cut.** The emitter's TopMetal1 bus ran close to
  the C1 top plates, and extraction put 60 fF between xtal and emit. The bus now sits 4 um below
  the C1 row and the bridges between C1 top plates are short, which gives 46 fF (0.15 % of C1).
- **Self-heating returns in the extracted core.** The schematic turns self-heating off in every
  npn13G2 (``selft=0``), but Magic's netlist carries geometry only, so the drawn core runs with
  the kit's default, self-heating on. At tt the core_negres bench gave -260.1 ohm on the
  schematic, -259.0 ohm on the extracted devices with ``selft=0`` added and every wiring
  capacitor removed, and -247.2 ohm on the schematic with ``selft=1`` (scratch configurations,
  ``signoff sim ... core_negres --corner tt --schematic``). The 5 % loss is the thermal
  feedback of the kit's model, not wiring. The core transistor dissipates about 0.9 mW at the
  1 mA start current, which heats it by about 3 K. Every row is met with it, so we sign off on
  the extracted netlist as it is and keep ``selft=0`` in the schematic, where the thermal node
  stalls ngspice at low current and in the cold.
- **A wiring slip on the detector's input is too small to be seen.** Design review U4 expected
  about 0.3 pF of wiring on gdet to raise the set amplitude far enough to fail the 1 mA row. With
  0.29 pF added to the schematic's gdet, core_step still printed +0.79 ohm at ff_hot (+2.38 ohm
  without it), and it needed 0.6 pF to reach -11.0 ohm. A wire of that capacitance would be
  millimetres long. The planted layout fault is therefore a plate: the Metal1 shield under the
  C1 row, strapped to gdet instead of vss, which puts 0.75 pF to vss and 0.19 pF to emit on
  gdet in the extraction and drives Rd at 1 mA to -10.1 ohm at ff_hot and -18.2 ohm at tt.

- **Merged fingers lost their gate fringe.** A first merge wrote each group of Magic's fingers
  as one instance with ng fingers, as the schematic does. The kit's PSP cards divide the outer
  fringe capacitance by ng (cfrw = 2e-16/ng for the low-voltage NMOS), so that instance kept
  only 1/ng of the fringe its fingers carried one by one, 22 fF from gate to emitter and 22 fF
  to vss on the sink. ldo_startup_novdd then read 2.570 % at ss_cold against 2.724 % on
  Magic's netlist, a move of 56 % of its margin. Each group is now written as m copies of one
  finger (``merge_fingers --copies``), which gave 2.725 %. Mismatch is unchanged in kind,
  because the kit scales its mismatch by the area of w, l and m together.

Model
-----

The model (``bleu_quartz/model.py``) predicts the crystal's equilibrium from block runs at the
corner, not from the whole-circuit dipolar table, so that it can disagree with the
transistors. The model bench (``bleu_quartz/model_bench.py``) runs three decks through the
corner's sign-off netlist:

- ``benches/model_loading.sp`` gives the two-port impedance matrix at 40 MHz of the pins, the
  pad, the wire load and the limiter (with the buffer behind it), between the motional terminal
  and the base, with the core absent.
- ``benches/model_core.sp`` drives the core alone, on its regulator, with a 40 MHz current into
  the base, held at nine levels from 20 to 450 uA. Each level gives the settled core impedance
  Zc(ib) and the sink's step response.
- ``benches/model_check.sp`` runs the whole circuit at the model's amplitude (see below).

For a motional current im, the base current is ib = |z21 / (z22 + Zc(ib))| im, which is solved
by fixed-point iteration, and the motional branch sees Z = z11 - z12 z21 / (z22 + Zc). The
equilibrium comes from Re Z = -Rm and the frequency from Lm w - 1/(Cm w) = -Im Z, by the same
solver as the dipolar bench. The model's amplitude then drives one whole-circuit run, held
4.2 us from the operating point and fitted over the next 10 us, and its Rd is compared with -Rm
(row model_agreement).

The start-up envelope follows two equations:

- dA/dt = -(Rm + Rd(S)) A / (2 Lm), with Rd the model's settled table,
- tau dS/dt = A - S, with S the amplitude that the regulator has followed.

tau is the settling time of the sink's response to the level nearest the equilibrium, the
last time that the response lies more than 1/e of the step from its end. For a first-order
response this is its time constant, and for a ringing one the decay of the ringing. The
envelope is 100 times slower than the regulator, so the exact shape does not matter. Linearised about the equilibrium, the loop has s^2 + s/tau + a/tau = 0 with
a = A0 dRd/dA / (2 Lm), and it settles without ringing when the damping 1/(2 sqrt(a tau)) is
above one.

The phase noise is an estimate, because ngspice has no periodic noise analysis and its .noise
runs at the operating point, where the core still carries its full start current:

- Noise near 40 MHz at the limiter's output, referred to the base by the base-to-output gain,
  is split into the loop's part (every device except the limiter's and the buffer's) and the
  limiter's part. The loop's part follows Leeson, e^2/A^2 (1 + (f0 / (2 QL fm))^2), with QL the
  motional branch's Q with the loading's series loss added. The limiter's part is e^2/A^2.
- The limiter's noise at the offset, referred to each pair's input, is turned into edge
  phase by the conversion K of a tone in series with that pair's bias resistor, K^2 e^2 / 2.
  The three tones (100, 200 and 300 kHz, 10 mV) run together in the check run and are fitted
  jointly on its clk_out edges, so no run without tones is needed. A tone on one gate of the
  second pair is half differential and half common mode, so that pair's differential
  conversion is half the difference of its two tones.
- Flicker noise of the core, up-converted by the oscillation, is not modelled. The buffer's
  noise is left out.

Attempts at the phase-noise floor:

- The stretch row phase_noise_floor (-145 dBc/Hz at 100 kHz) is missed at every corner, by
  0.2 dB at ff_cold to 2.9 dB at ss_hot. The loop's own noise gives -148.7 to -150.2 dBc/Hz,
  and the limiter's noise near the carrier, referred to the 77 to 93 mV base swing, is the
  largest part where the row is missed most (-143.6 dBc/Hz at ss_hot).
- Three limiter designs were tried before the layout (doc/records.rst, Limiter noise): a first
  pair at 200, 400 and 600 uA, which gave -144.0, -146.7 and -148.2 dBc/Hz for the limiter
  alone at 560 uA of motional current. The 600 uA tail stopped the power-up run at ff_cold and
  was not kept. The final 300 uA pair gives -145.5 dBc/Hz on the schematic and -144.8 dBc/Hz
  extracted (tt).
- Every part referred to the base falls as the base swing grows, by 6 dB for twice the set
  amplitude. The regulator must still cancel the core's gain by 1 mA of motional current
  (regulator_authority), and the present equilibrium of 380 to 410 uA leaves about 2.7 ohm of
  margin there at ff_hot, so a higher set point was not tried.

Design failures met while building the model:

- **The loading deck's base floated.** With the core absent, xtal had no DC path and the
  operating point failed after 6 minutes of gmin and source stepping. A 1 H inductor to ground
  now holds the node, with 250 Mohm of reactance at 40 MHz.
- **Small-signal .ac against a 20 uA step.** The core alone gave -490 ohm by .ac at the
  operating point and -525 ohm in the transient at 20 uA (tt). The whole circuit shows the same
  gap (negres -241 ohm, the dipolar bench's 20 uA step -265 ohm). The model therefore takes its
  small-signal point from the transient table, and the binding row rd_small_signal keeps the
  .ac, which is the less negative of the two.
- **The regulator's first moment can be negative.** The model first took tau as the first
  moment of the sink's step response. At ff_cold the response to the 300 and 320 uA levels
  undershoots by more than the step itself and rings (0.253 V, 0.277 V, 0.263 V, 0.273 V over
  the first microsecond), so the first moment came out at -0.23 and -0.15 us and the damping
  had no square root. The settling time above is positive for every such response.
- **Regulator settling in the core run.** The sink's response is underdamped, with an undershoot
  at about 0.3 us, and near the detector's saturation it still moved at 3 us. Levels close to
  the crossing are held 3 us, fitted over their last 40 %. At tt the settled impedance at
  340 uA moved by 0.6 ohm between a fit 1.5 to 2.5 us into the level and the last 40 % of
  4.2 us, against the 2.5 ohm that model_agreement allows.

Simulation
----------

- **Self-heating stalled the operating point.** At ss_hot the trim search's operating point
  failed with 'timestep too small' once the real limiter loaded the rail, and at ff_cold the
  dipolar run stopped in the core npn13G2. The thermal node of the kit's npn13G2 stalls ngspice
  at low current and in the cold. Every npn13G2 of the core now has ``selft=0``. The core
  transistor dissipates under 1 mW, which heats it by about 3 K at the start (3.26 K/mW for
  Nx = 4 in the kit's model), and the detector and its replica carry microamperes. The trim
  search then converged at ss_hot (0.91 % after trim). The extracted core runs with
  self-heating on again (see Layout).
- **KLU failed operating points.** With the KLU solver in every transient deck the clean-clone
  CI run failed its operating point through the transient fallback in the clock bench at
  ss_hot and in three mismatch samples, in core_step at ff_hot and in the model's core run at
  tt, once the regulator's bias filter was in. Sparse converged in each of them, so KLU is
  kept only in power_order and startup, which start from uic and need no operating point. The
  dipolar bench ran on KLU until the regulator's hold and soft start came in, and then its
  operating point failed at ff_hot in the clean-clone CI run of commit d051b83, while Sparse's
  converged, so it is back on Sparse. The startup bench at reltol 1e-3 also stopped at ff_cold with 'timestep too small'
  in the core npn13G2 and stayed at 1e-4 until the regulator had its soft start, while
  power_order at 1e-4 on Sparse stopped the same way at 8 us and runs at 1e-3 with KLU.
- **Tone conversions that followed the solver.** The model's check run read its limiter tones
  from clk_out's edges at reltol 1e-3. Moving its transient to KLU changed the first pair's
  conversion at tt from 0.84 to 1.39 rad/V and the limiter's share at the offset by 1.3 dB,
  while the fit's own error stayed near 0.04 rad/V. At reltol 1e-4 the two solvers gave 0.707
  (KLU) and 0.712 rad/V (Sparse), with a fit error of 0.0025: at 1e-3 the solver's timing error
  on the edges, not the limiter, set the figure, and the fit's error did not show it. The
  check run now runs at 1e-4, as the clock bench does for its edges, and on Sparse, since at
  1e-4 KLU's operating point failed at ff_hot.
- **Dipolar run stopped at ff_cold.** With self-heating off the dipolar run still stopped at
  ff_cold with 'timestep too small' in the core npn13G2, somewhere between 0.6 and 13 us,
  whichever of these we tried: trapezoidal at reltol 1e-3 or 1e-4, gmin 1e-10, looser abstol and
  vntol, and xmu of 0.45 or 0.4. Gear at reltol 1e-4 and trapezoidal with a 0.25 ns maximum
  step both passed the first 16 us. We took the 0.25 ns step, which costs about twice the CPU
  of the 0.5 ns step.

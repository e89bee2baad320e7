Design notes
============

Each entry is a design failure met on the way, its cause and its fix. Figures name the run
that made them. All come from schematic simulation (no layout is extracted yet).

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
  settled core load made the rail ring at 300 to 475 kHz with up to 400 mV peak to peak. A stiff
  rail under the same core did not ring. We raised the output capacitance to 400 pF and the
  Miller capacitor to 15 pF. This doubles the plan's output capacitor area.
- **Trim error over mismatch.** Small mirrors gave up to 9.8 % of rail error after trim, because
  mirror errors divide by the small gm of the input pair. Low-gm/ID mirrors (2/16 and 4/16 um)
  and a 3/24 um input pair bring the worst of 30 samples to 1.56 %.
- **Code 4 low.** Code 4 sat 0.6 % low until the top resistor of the divider was lengthened.
- **Rejection traded for start-up.** The 20 uA sink on the pass gate follows VDDH through the
  bias resistor, which limits the rejection at 1 MHz to about 25 dB. A 1 us RC filter on that
  sink's gate gave 32.7 dB but held the pass gate high for 1.5 us at power-up, so the rail took
  7 us to settle. The filter was removed, and the stretch row rail_rejection stays unmet.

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
- **Failed measures in the clock bench.** Measures written as ``.meas ... param=`` were
  evaluated again after the control block and printed as failed. All measures now run in the
  control block, each preset to -1, and no figure is printed when an edge is missing.

Simulation
----------

- **Self-heating stalled the operating point.** At ss_hot the trim search's operating point
  failed with 'timestep too small' once the real limiter loaded the rail, and at ff_cold the
  dipolar run stopped in the core npn13G2. The thermal node of the kit's npn13G2 stalls ngspice
  at low current and in the cold. Every npn13G2 of the core now has ``selft=0``. The core
  transistor dissipates under 1 mW, which heats it by well under 1 K, and the detector and its
  replica carry microamperes. The trim search then converged at ss_hot (0.91 % after trim).
- **Dipolar run stopped at ff_cold.** With self-heating off the dipolar run still stopped at
  ff_cold with 'timestep too small' in the core npn13G2, somewhere between 0.6 and 13 us,
  whichever of these we tried: trapezoidal at reltol 1e-3 or 1e-4, gmin 1e-10, looser abstol and
  vntol, and xmu of 0.45 or 0.4. Gear at reltol 1e-4 and trapezoidal with a 0.25 ns maximum
  step both passed the first 16 us. We took the 0.25 ns step, which costs about twice the CPU
  of the 0.5 ns step.

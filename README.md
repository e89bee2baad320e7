bleu-quartz
===========

bleu-quartz is a 40 MHz crystal oscillator macro on IHP SG13G2. It clocks the SerDes
reference PLL of an Ethernet PHY. A grounded-collector npn13G2 Colpitts core sustains a
fundamental AT-cut crystal on a 1.2 V core rail, which an LDO makes from VDDH. An amplitude
regulator holds the crystal current near 0.43 mA, so that the start-up margin and the drive
level are set apart. A limiter squares the base signal, and a tapered CMOS buffer drives the
PLL input from the chip's own 1.2 V supply.

```
 VDDH 3.3 V ──┬──────────────────────────────┐
 VREF 0.6 V ──┤ xo_ldo  OTA + hv PMOS pass    │ VREG 1.2 V (core rail, 150 pF)
 trim[2:0] ─ xo_trim ─ sel[7:0] ─┘            ├───────────────┬───────────────┐
                                              │               │               │
 XTAL pin ── bond, pad ── crystal to VSS ── xo_core ── base ─ xo_limiter ─ p/n ─ xo_buffer ── CLK_OUT (0.5 pF)
                                          npn13G2, C1, C2,   two AC-coupled    AC-coupled self-biased
                                          mirror, regulator  rppd-loaded pairs  inverters + taper, on VDD
```

The design follows the nonlinear dipolar method of *Toward Full Crystal Oscillator
Integration for RF Applications* (Tinguy, Lardet-Vieudrin, Dulmet, Leost, Couteleau),
section III.B. The motional branch is replaced by a 40 MHz current source whose amplitude is
stepped, the circuit impedance is extracted at each step, and the equilibrium is solved from
Rm = -Rd and Lm w - 1/(Cm w) = -Xd by `bleu_quartz/dipolar.py`.

## Results

The core (xo_core) and the limiter (xo_limiter) are drawn and extracted. Every whole-circuit
figure below comes from `signoff run signoff/xo.toml` (clean-clone CI run of commit 1ab084b) with those two blocks simulated from
their extracted netlists (capacitance only, each device's fingers merged into one instance of
m copies), and the regulator, the buffer and the decoder from their schematics ("extracted" in
the tables). The corners are tt (27 C, VDD 1.2 V,
VDDH 3.3 V), ss_cold and ss_hot (ss, wcs passives and HBT, 1.08 and 2.97 V, -40 and 85 C),
and ff_cold and ff_hot (ff, bcs, 1.32 and 3.63 V, -40 and 85 C).

| row | bench | netlist | limit | tt | worst corner |
|---|---|---|---|---|---|
| full-swing rising edges in the last 1 us | startup | extracted | 39 to 41 | 40 | 40 at every corner |
| envelope growth over the last 4 us | startup | extracted | at least 0 % | +8.1 % | +5.2 % (ss_hot) |
| small-signal Rd at 40 MHz, with C0 | negres | extracted | at most -125 ohm | -241 ohm | -151 ohm (ss_hot) |
| equilibrium motional current | dipolar | extracted | 200 to 1000 uA | 397 uA | 385 uA (ff_hot) to 410 uA (ss_cold) |
| Rd at 1 mA of motional current (project row) | dipolar | extracted | at least 0 ohm | +4.3 ohm | +2.7 ohm (ff_hot) |
| frequency above fs | dipolar | extracted | within 25 ppm of tt | 132.8 ppm | +11.4 ppm (ff_hot), -9.7 ppm (ss_hot) |
| power at the equilibrium amplitude | dipolar | extracted | at most 5.5 mW | 3.81 mW | tt only |
| rise time, 10 to 90 % into 0.5 pF | clock | extracted | at most 200 ps | 102 ps | 156 ps (ss_hot) |
| fall time, 90 to 10 % into 0.5 pF | clock | extracted | at most 200 ps | 102 ps | 159 ps (ss_hot) |
| duty cycle | clock | extracted | 45 to 55 % | 49.4 % | 49.1 % (ff_cold), 49.1 to 49.9 % over 30 mismatch samples |
| LDO phase margin, worse of start and settled load | ldo_loop | extracted | at least 50 deg | 67.8 deg | 53.8 deg (ff_cold) |
| LDO phase margin at the start load (project row) | ldo_block_loop | extracted | at least 50 deg | 67.8 deg | 53.8 deg (ff_cold) |
| LDO start-load crossover (printed, no row) | ldo_loop | extracted | | 1.70 MHz | 0.92 (ss_hot) to 3.03 MHz (ff_cold) |
| LDO settled-load crossover (printed, no row) | ldo_loop | extracted | | 1.03 MHz | 0.69 (ss_hot) to 1.51 MHz (ff_cold) |
| motional current of the settled load, under each corner's equilibrium (printed, no row) | ldo_loop | extracted | | 386.8 uA | 371.9 (ff_hot) to 395.6 uA (ss_cold) |
| rail error after trim | ldo_trim | extracted | at most 3 % | 0.65 % | 0.93 % (ss_hot), 0.99 % (worst of 30 mismatch samples) |
| decoder against its model, every pair of codes | logic | RTL | no failure | 0 | run once |
| decoder outputs unknown after power-up | logic | RTL | no unknown output | 0 | run once |
| decoder setup slack, slow and fast corners, 5 % derate | flow | routed | at least 0 ns | | 8.23 ns (slow) |
| decoder hold slack, slow and fast corners, 5 % derate | flow | routed | at least 0 ns | | 0.29 ns (fast) |
| decoder route and DRC violations | flow | routed | none | | 0 |
| transistor Rd at the model's amplitude, against -Rm | model | extracted | within 10 % | 2.0 % | 2.8 % (ss_cold) |
| phase noise at 100 kHz, Leeson estimate (stretch) | model | model | at most -145 dBc/Hz | -143.4 dBc/Hz | -142.1 dBc/Hz (ss_hot), open |
| rail error at the end of power-up | startup | extracted | at most 3 % | 0.62 % | 0.67 % (ss_cold) |
| rail peak during power-up | startup | extracted | at most 1.5 V | 1.24 V | 1.28 V (ss_cold) |
| rail error before VDD arrives (project row) | startup | extracted | at most 3 % | 0.46 % | 2.62 % (ss_hot) |
| rail peak, VDD first (project row) | power_order | extracted | at most 1.5 V | 1.22 V | 1.29 V (ss_cold) |
| rail error at the end, VDD first (project row) | power_order | extracted | at most 3 % | 0.60 % | 0.65 % (ss_cold) |
| envelope growth, VDD first (project row) | power_order | extracted | at least 0 % | +8.7 % | +5.4 % (ss_hot) |
| clk_out swing while VDDH is still absent, VDD first (project row) | power_order | extracted | at most 0.1 V | 1.1e-12 V | 1.7e-12 V (ss_cold) |
| rail peak through a VDDH dip to 0.5 V, 0.8 us with 0.2 us edges (project row) | power_order | extracted | at most 1.5 V | 1.31 V | 1.37 V (ff_cold) |
| rail back within 3 % after VDDH is back (project row) | power_order | extracted | at most 5 us | 1.87 us | 2.53 us (ss_hot) |
| rejection of VDDH at 1 MHz (stretch) | ldo_psrr | extracted | at least 30 dB | 40.3 dB | 35.6 dB (ss_hot) |

The drawn blocks are also judged alone, each on its extracted netlist with the rest of the
oscillator as schematic around it (`signoff run signoff/xo_core.toml` and
`signoff/xo_limiter.toml`). Both pass DRC in the kit's deck and LVS.

| block | area | row | bench | netlist | limit | tt | worst corner |
|---|---|---|---|---|---|---|---|
| xo_core | 67,954 um2 | small-signal Rd at 40 MHz | core_negres | extracted | at most -125 ohm | -243 ohm | -152 ohm (ss_hot) |
| xo_core | | Rd at 1 mA (project row) | core_step | extracted | at least 0 ohm | +4.4 ohm | +2.7 ohm (ff_hot) |
| xo_limiter | 19,119 um2 | duty cycle of outp - outn | limiter_duty | extracted | 45 to 55 % | 48.7 % | 48.5 % (ff_cold), 48.3 to 49.1 % over 30 mismatch samples |

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gathers the pins, the operating
conditions, the trim codes, every row at every corner and the plots. Its tables and plots
are generated from a finished sign-off run by `make datasheet`.

The layouts are in doc/xo_core_layout.png and doc/xo_limiter_layout.png, drawn by
`layout/plot.py` from the built GDS (`make layout_plots`). doc/records.rst sets each row's
schematic and extracted figures side by side.

The limiter's share of the phase noise at 100 kHz, from `make limiter_noise` on the
schematic, is -145.5 dBc/Hz at tt and -143.7 dBc/Hz at ss_hot, against the -150 dBc/Hz aimed
at. The crossings of the ranges (`make crossings`, run on the schematic before the layout)
meet every row of their benches.

The Python model (`bleu_quartz/model.py`, the model bench `bleu_quartz/model_bench.py`)
predicts the equilibrium from runs of the core alone and of the pins' and limiter's loading at
each corner, and one whole-circuit run at the predicted amplitude checks it. Its phase noise is
an estimate, because ngspice has no periodic noise analysis. doc/design_notes.rst (Model) gives
its equations. Every open row stands in `signoff/pending` with its reason.

## Pins

| pin | direction | function |
|---|---|---|
| vddh | supply | 2.97 to 3.63 V, feeds the regulator |
| vdd | supply | chip 1.2 V supply (1.08 to 1.32 V), feeds the decoder and the buffer |
| vss | supply | ground |
| vref | input | 0.60 V reference from the bandgap, plus or minus 5 % untrimmed |
| trim0, trim1, trim2 | input | rail trim code, code 4 is nominal, about 2 % a step |
| xtal | analog | crystal pin, the npn13G2 base |
| clk_out | output | 40 MHz clock to the PLL input (0.5 pF) |

## Getting started

The project needs the tools of this machine kind on PATH: ngspice 45, Yosys with
`read_slang`, Icarus Verilog 13, OpenROAD with its flow scripts in `$FLOW_HOME`, Magic, Netgen
and KLayout, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3.11, a Python with the klayout module in `$PYTHON_EXE` for the kit's
PCells, and `signoff`, the project's sign-off command. `signoff` judges every figure
against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.

Two commands do all the set-up (Python packages, the decoder netlist, the layouts) and the work:

```
make main    # the whole oscillator at tt: power-up, clock edges and envelope growth
make test    # the unit tests of the solver, the model, the fits, the edge timing and the drivers
```

`make main` exits non-zero when a row that the startup bench prints is missed at tt.
`make layout` builds the GDS of the drawn blocks into build/gds (no GDS is committed).
`make extracted` extracts them with Magic and merges each device's parallel fingers into one
instance of m copies (`bleu_quartz/merge_fingers.py`), into build/merged, which the
configurations simulate.
`make signoff` runs `signoff run signoff/xo.toml` over every corner and mismatch sample, and
CI (`.ci/run`) runs it on every configuration in signoff/. Open items stand in
`signoff/pending`, each with its reason. Nine longer runs stay outside CI, and their figures
are in doc/records.rst: `make crossings` runs the shortest benches at the crossings of the
specification's ranges, `make limiter_noise` measures the limiter's share of the phase noise at
100 kHz by tone injection, and `make limiter_folding`, `make supply_noise` and
`make regulator_noise` measure the paths that the model's estimate leaves out (the limiter's
noise folded from the carrier's harmonics, VDD, the reference and the buffer's feedback
resistors, and the core's amplitude regulator). `make envelope` runs the crystal's start-up from 50 uA on the
transistors against the model's envelope, and `make psrr_settled` measures the rail rejection
at 1 MHz with the core held at its equilibrium. `make dip_sweep` takes the core rail through
VDDH dips of several depths, lengths and edges with the crystal running, and `make slow_ramp`
through a 100 us VDDH ramp with VDD absent and with VDD first. `make flow` runs the decoder's OpenROAD flow alone, and `make datasheet` draws the
datasheet's plots and tables from a finished sign-off run.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and xo_top |
| rtl/ | the trim decoder, its Icarus testbenches (tb/) and its Yosys script |
| layout/ | the gdstk scripts of the drawn core and limiter, on the kit's PCells, and the picture script |
| benches/ | the ngspice testbenches that signoff runs |
| bleu_quartz/ | the dipolar solver, the model and its bench, the waveform fits, edge timing, the limiter's noise injection, the decoder's bench driver and the datasheet generator |
| flow/ | the decoder's OpenROAD configuration, constraints and run script |
| crossings/, noise/, records/ | configurations of the runs outside CI |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review, design notes and recorded runs |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |

bleu-quartz
===========

bleu-quartz is a 40 MHz crystal oscillator macro on IHP SG13G2. It clocks the SerDes
reference PLL of an Ethernet PHY. A grounded-collector npn13G2 Colpitts core sustains a
fundamental AT-cut crystal on a 1.2 V core rail, which an LDO makes from VDDH. An amplitude
regulator holds the crystal current near 0.5 mA, so that the start-up margin and the drive
level are set apart. A limiter squares the base signal, and a tapered CMOS buffer drives the
PLL input from the chip's own 1.2 V supply.

```
 VDDH 3.3 V ──┬──────────────────────────────┐
 VREF 0.6 V ──┤ xo_ldo  OTA + hv PMOS pass    │ VREG 1.2 V (core rail, 200 pF)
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

RESULTS_TABLE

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
`read_slang`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11, and `signoff`, the
project's sign-off command. `signoff` judges every figure against the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off.

Two commands do all the set-up (Python packages, the decoder netlist) and the work:

```
make main    # the whole oscillator at tt: power-up, clock edges and envelope growth
make test    # the unit tests of the dipolar solver and the waveform fits
```

`make signoff` runs `signoff run signoff/xo.toml` over every corner and mismatch sample, as
CI does (`.ci/run`). Open items stand in `signoff/pending`, each with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and xo_top |
| rtl/ | the trim decoder and its Yosys script |
| benches/ | the ngspice testbenches that signoff runs |
| bleu_quartz/ | the dipolar solver and the waveform fits |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, design notes and recorded runs |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |

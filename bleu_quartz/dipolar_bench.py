import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dipolar, waveform
from .dipolar import CRYSTAL, DipolarError
from .waveform import WaveformError

DATA_FILE = "dipolar.data"
TIME, VOLTAGE, CURRENT, ENVELOPE, VDDH_CURRENT, VDD_CURRENT = (
    "time", "v(xc)", "i(vmot)", "v(env)", "i(vvddh)", "i(vvdd)")
COLUMNS = (TIME, VOLTAGE, CURRENT, ENVELOPE, VDDH_CURRENT, VDD_CURRENT)

SETTLED_FRACTION = 0.4  # tail of each step that is fitted
MIN_SAMPLES_PER_PERIOD = 8
LEVEL_TOLERANCE = 1e-9  # relative to the largest level
CURRENT_TOLERANCE = 0.02  # fitted against programmed current, and its misfit
AUTHORITY_LEVEL = 1e-3  # A, the step at which the amplitude regulator must have cancelled the gain


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Step:
    level: float  # programmed peak current, A
    start: float  # s
    stop: float


@dataclass(frozen=True)
class StepResult:
    step: Step
    im_peak: float  # measured, A
    impedance: complex  # ohm
    power: float  # W


def find_steps(time, envelope):
    """Held levels of the envelope, each a maximal run of at least three equal samples."""
    scale = float(np.max(np.abs(envelope)))
    if scale == 0.0:
        raise BenchError("the envelope v(env) is zero throughout")
    flat = np.abs(np.diff(envelope)) <= LEVEL_TOLERANCE * scale

    # A lone flat segment is a ramp sample pair, not a step
    steps = []
    index = 0
    while index < flat.size:
        if not flat[index]:
            index += 1
            continue
        first = index
        while index < flat.size and flat[index]:
            index += 1
        if index - first >= 2 and envelope[first] > 0.0:
            steps.append(Step(float(envelope[first]), float(time[first]), float(time[index])))
    if not steps:
        raise BenchError("no held step found in the envelope v(env)")
    return steps


def settled_window(step, frequency):
    periods = math.floor(SETTLED_FRACTION * (step.stop - step.start) * frequency)
    if periods < 1:
        raise BenchError(
            f"step at {step.level * 1e6:.4g} uA lasts {(step.stop - step.start) * 1e9:.4g} ns, "
            f"too short for one period at {frequency:.6g} Hz in its last {SETTLED_FRACTION:.0%}")
    return step.stop - periods / frequency, step.stop, periods


def measure_step(signals, step, frequency, vdd, vddh):
    start, stop, periods = settled_window(step, frequency)
    time, (voltage, current, vddh_current, vdd_current) = waveform.window(
        signals[TIME],
        (signals[VOLTAGE], signals[CURRENT], signals[VDDH_CURRENT], signals[VDD_CURRENT]),
        start, stop)
    if time.size < MIN_SAMPLES_PER_PERIOD * periods:
        raise BenchError(
            f"step at {step.level * 1e6:.4g} uA has {time.size} samples for {periods} periods, "
            f"fewer than {MIN_SAMPLES_PER_PERIOD} a period")

    voltage_fit = waveform.fit_sine(time, voltage, frequency)
    current_fit = waveform.fit_sine(time, current, frequency)
    if (abs(current_fit.amplitude - step.level) > CURRENT_TOLERANCE * step.level
            or current_fit.residual > CURRENT_TOLERANCE * step.level):
        raise BenchError(
            f"step at {step.level * 1e6:.4g} uA: the current fitted at {frequency:.6g} Hz is "
            f"{current_fit.amplitude * 1e6:.4g} uA with {current_fit.residual * 1e6:.3g} uA rms left over, "
            f"so the probe is not at that frequency or i(vmot) is wrong")

    # ngspice reports a source delivering power as a negative current
    power = -waveform.mean(time, vddh * vddh_current + vdd * vdd_current)
    return StepResult(step, current_fit.amplitude, waveform.impedance(voltage_fit, current_fit), power)


def supply(name):
    text = os.environ.get(name)
    if text is None:
        raise BenchError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not (math.isfinite(value) and value > 0.0):
        raise BenchError(f"{name} must be a positive voltage, got {text!r}")
    return value


def run(path, frequency, vdd, vddh, out, authority_only=False):
    signals = waveform.read_wrdata(path, COLUMNS)
    if np.any(np.diff(signals[TIME]) <= 0.0):
        raise BenchError(f"{path}: time does not rise strictly")

    steps = find_steps(signals[TIME], signals[ENVELOPE])
    levels = sorted(step.level for step in steps)
    for low, high in zip(levels, levels[1:]):
        if high - low <= LEVEL_TOLERANCE * high:
            raise BenchError(f"the envelope holds {high * 1e6:.6g} uA in more than one step")

    results = [measure_step(signals, step, frequency, vdd, vddh) for step in steps]
    for number, result in enumerate(results, start=1):
        print(f"step {number}: im {result.im_peak * 1e6:.1f} uA "
              f"rd {result.impedance.real:.1f} ohm xd {result.impedance.imag:.1f} ohm "
              f"power {result.power * 1e3:.3f} mW", file=out)

    authority = [result for result in results
                 if abs(result.step.level - AUTHORITY_LEVEL) <= LEVEL_TOLERANCE * AUTHORITY_LEVEL]
    if not authority:
        raise BenchError(f"the envelope holds no step at {AUTHORITY_LEVEL * 1e6:.6g} uA")
    if authority_only:
        figures = {"rd_1ma_ohm": authority[0].impedance.real, "xd_1ma_ohm": authority[0].impedance.imag}
    else:
        rows = [(result.im_peak, result.impedance.real, result.impedance.imag) for result in results]
        equilibrium = dipolar.solve(rows, CRYSTAL.rm, CRYSTAL.lm, CRYSTAL.cm)
        power = dipolar.interpolate(rows, [result.power for result in results], equilibrium.im_peak)
        figures = {
            "im_peak_ua": equilibrium.im_peak * 1e6,
            "pull_ppm": equilibrium.pull_ppm,
            "power_mw": power * 1e3,
            "rd_1ma_ohm": authority[0].impedance.real,
            "f_osc_hz": equilibrium.frequency,
        }
    for name, value in figures.items():
        print(f"{name} = {value:.10g}", file=out)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bleu_quartz.dipolar_bench",
        description="Equilibrium of the crystal from the dipolar deck's waveforms in $SIGNOFF_DIR.")
    parser.add_argument("--frequency", type=float, default=40e6, help="probe frequency in Hz")
    parser.add_argument("--authority-only", action="store_true",
                        help="print only the impedance at the 1 mA step, for a deck that holds too few steps to solve")
    arguments = parser.parse_args(argv)

    try:
        if not (math.isfinite(arguments.frequency) and arguments.frequency > 0.0):
            raise BenchError(f"--frequency must be positive, got {arguments.frequency!r}")
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise BenchError("SIGNOFF_DIR is not set")
        run(Path(directory) / DATA_FILE, arguments.frequency,
            supply("SIGNOFF_VDD"), supply("SIGNOFF_VDDH"), sys.stdout, arguments.authority_only)
    except (BenchError, DipolarError, WaveformError) as error:
        print(f"dipolar_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

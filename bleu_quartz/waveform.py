import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    phasor: complex  # peak amplitude, x(t) = Re{phasor exp(j w t)}
    offset: float
    residual: float  # rms misfit over the window

    @property
    def amplitude(self):
        return abs(self.phasor)


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None

    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise WaveformError(f"{path} is empty or has no header line")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: column {', '.join(missing)} missing from header '{lines[0].strip()}'")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header names {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        values.append(row)
    if len(values) < 2:
        raise WaveformError(f"{path} holds {len(values)} data rows")

    table = np.array(values)
    return {name: table[:, header.index(name.lower())] for name in columns}


def window(time, signals, start, stop):
    """Samples of each signal on [start, stop], with both ends interpolated in."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.6g} to {stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, [np.interp(points, time, np.asarray(signal, dtype=float)) for signal in signals]


def trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2.0
    weights[1:] += steps / 2.0
    return weights


def fit_sine(time, signal, frequency):
    """Least-squares fit of a cos(wt) + b sin(wt) + c over the samples given."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 4:
        raise WaveformError("a fit needs matching time and signal arrays of at least four samples")
    if np.any(np.diff(time) <= 0.0):
        raise WaveformError("time must rise strictly")

    # Samples are weighted by the time they cover, because the simulator's steps are uneven
    weights = np.sqrt(trapezoid_weights(time))
    w = 2.0 * math.pi * frequency
    phase = w * (time - time[0])
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(phase)))
    solution, *_ = np.linalg.lstsq(basis * weights[:, None], signal * weights, rcond=None)
    a, b, c = solution

    misfit = signal - basis @ solution
    residual = math.sqrt(np.sum(trapezoid_weights(time) * misfit**2) / (time[-1] - time[0]))

    # The phase is referred to the first sample, which is harmless because only phasor ratios are used
    return Fit(complex(a, -b), float(c), residual)


def mean(time, signal):
    """Time average by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    return float(np.sum(trapezoid_weights(time) * np.asarray(signal, dtype=float)) / (time[-1] - time[0]))


def impedance(voltage, current):
    if current.amplitude == 0.0:
        raise WaveformError("current phasor is zero")
    return voltage.phasor / current.phasor

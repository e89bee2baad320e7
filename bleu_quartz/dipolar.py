import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TABLE_COLUMNS = ("im_peak_a", "rd_ohm", "xd_ohm")


class DipolarError(ValueError):
    pass


@dataclass(frozen=True)
class Crystal:
    rm: float  # ohm
    lm: float  # H
    cm: float  # F
    c0: float  # F

    @property
    def series_resonance(self):
        return series_resonance(self.lm, self.cm)


# 40 MHz fundamental AT-cut bench model
CRYSTAL = Crystal(rm=25.0, lm=3.17e-3, cm=5.0e-15, c0=3.0e-12)


@dataclass(frozen=True)
class Equilibrium:
    im_peak: float  # A
    rd: float  # ohm
    xd: float  # ohm
    frequency: float  # Hz
    pull_ppm: float  # above series resonance


def series_resonance(lm, cm):
    return 1.0 / (2.0 * math.pi * math.sqrt(lm * cm))


def motional_frequency(xd, lm, cm):
    """Frequency at which Lm w - 1/(Cm w) cancels the circuit reactance xd."""
    # Positive root of Lm w^2 + xd w - 1/Cm = 0
    w = (-xd + math.sqrt(xd * xd + 4.0 * lm / cm)) / (2.0 * lm)
    return w / (2.0 * math.pi)


def _table(rows):
    try:
        table = np.asarray(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise DipolarError(f"impedance rows are not numbers: {error}") from None
    count = 0 if table.size == 0 else table.shape[0]
    if count < 2:
        raise DipolarError(f"need at least two impedance rows, got {count}")
    if table.ndim != 2 or table.shape[1] != 3:
        raise DipolarError("impedance rows must each hold (im_peak_a, rd_ohm, xd_ohm)")
    if not np.all(np.isfinite(table)):
        raise DipolarError("impedance rows hold a non-finite value")
    if np.any(table[:, 0] <= 0.0):
        raise DipolarError("every amplitude must be positive")

    table = table[np.argsort(table[:, 0], kind="stable")]
    repeated = table[1:, 0] == table[:-1, 0]
    if np.any(repeated):
        amplitude = table[1:, 0][repeated][0]
        raise DipolarError(f"amplitude {amplitude:.6g} A appears more than once")
    return table


def solve(rows, rm, lm, cm):
    """Stable equilibrium of a crystal on a circuit given as (im_peak_a, rd_ohm, xd_ohm) rows."""
    for name, value in (("rm", rm), ("lm", lm), ("cm", cm)):
        if not (math.isfinite(value) and value > 0.0):
            raise DipolarError(f"crystal {name} must be positive and finite, got {value!r}")

    table = _table(rows)
    amplitude, rd, xd = table[:, 0], table[:, 1], table[:, 2]
    target = -rm

    if rd[0] >= target:
        raise DipolarError(
            f"no start: small-signal Rd {rd[0]:.4g} ohm at {amplitude[0]:.4g} A "
            f"is not below -Rm = {target:.4g} ohm")

    # First row at or above -Rm closes the stable crossing
    reached = np.nonzero(rd >= target)[0]
    if reached.size == 0:
        raise DipolarError(
            f"Rd stays below -Rm = {target:.4g} ohm up to {amplitude[-1]:.4g} A "
            f"(last Rd {rd[-1]:.4g} ohm), so the amplitude has no equilibrium in the table")
    upper = int(reached[0])
    lower = upper - 1

    fraction = (target - rd[lower]) / (rd[upper] - rd[lower])
    im_eq = amplitude[lower] + fraction * (amplitude[upper] - amplitude[lower])
    xd_eq = xd[lower] + fraction * (xd[upper] - xd[lower])

    frequency = motional_frequency(float(xd_eq), lm, cm)
    pull = (frequency / series_resonance(lm, cm) - 1.0) * 1e6
    return Equilibrium(float(im_eq), float(target), float(xd_eq), frequency, float(pull))


def interpolate(rows, values, im_peak):
    """Linear interpolation of a per-row quantity at amplitude im_peak."""
    table = np.asarray(rows, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (table.shape[0],):
        raise DipolarError("one value per impedance row is needed")
    order = np.argsort(table[:, 0], kind="stable")
    amplitude = table[order, 0]
    if not amplitude[0] <= im_peak <= amplitude[-1]:
        raise DipolarError(f"amplitude {im_peak:.4g} A lies outside the table")
    return float(np.interp(im_peak, amplitude, values[order]))


def read_table(path):
    """Rows of a whitespace table whose header is im_peak_a rd_ohm xd_ohm; '#' starts a comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DipolarError(f"cannot read impedance table {path}: {error.strerror}") from None

    lines = [(number, line.split("#", 1)[0].split())
             for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise DipolarError(f"{path} is empty")

    number, header = lines[0]
    if tuple(name.lower() for name in header) != TABLE_COLUMNS:
        raise DipolarError(
            f"{path}:{number}: header must be '{' '.join(TABLE_COLUMNS)}', got '{' '.join(header)}'")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(TABLE_COLUMNS):
            raise DipolarError(f"{path}:{number}: expected 3 numbers, got {len(fields)}")
        try:
            rows.append(tuple(float(field) for field in fields))
        except ValueError:
            raise DipolarError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
    return rows

import math
from dataclasses import dataclass

import numpy as np

from . import dipolar
from .dipolar import CRYSTAL, DipolarError



class ModelError(ValueError):
    pass


# LOADING
@dataclass(frozen=True)
class TwoPort:
    """Impedance parameters of the pins, pad and limiter between the motional terminal (1) and the base (2)."""
    z11: complex
    z12: complex
    z21: complex
    z22: complex

    def terminal_impedance(self, core):
        """Z seen by the motional branch with the core's impedance on port 2."""
        return self.z11 - self.z12 * self.z21 / (self.z22 + core)

    def core_share(self, core):
        """Base current into the core per unit of motional current."""
        return abs(self.z21 / (self.z22 + core))


# CORE
@dataclass(frozen=True)
class CoreTable:
    """Settled impedance of the core alone against the peak current driven into its base."""
    current: np.ndarray  # A, rising
    impedance: np.ndarray  # ohm, complex

    @classmethod
    def from_rows(cls, rows):
        try:
            current = np.array([float(row[0]) for row in rows])
            impedance = np.array([complex(row[1]) for row in rows])
        except (TypeError, ValueError, IndexError) as error:
            raise ModelError(f"core rows must be (current, impedance) pairs: {error}") from None
        if current.size < 2:
            raise ModelError(f"the core table needs at least two rows, got {current.size}")
        if not (np.all(np.isfinite(current)) and np.all(np.isfinite(impedance))):
            raise ModelError("the core table holds a non-finite value")
        if np.any(current <= 0.0):
            raise ModelError("every core current must be positive")
        order = np.argsort(current, kind="stable")
        current, impedance = current[order], impedance[order]
        if np.any(np.diff(current) <= 0.0):
            raise ModelError("a core current appears more than once")
        return cls(current, impedance)

    def at(self, current):
        """Linear interpolation; below the first row the core is taken as small-signal."""
        if current > self.current[-1]:
            raise ModelError(f"base current {current * 1e6:.4g} uA lies above the core table "
                             f"({self.current[-1] * 1e6:.4g} uA)")
        current = max(current, self.current[0])
        return complex(np.interp(current, self.current, self.impedance.real),
                       np.interp(current, self.current, self.impedance.imag))


# CIRCUIT IMPEDANCE
FIXED_POINT_STEPS = 200
FIXED_POINT_TOLERANCE = 1e-9  # relative, on the base current


def circuit_impedance(loading, core, im_peak):
    """Z at the motional terminal and the core's base current, for a motional current im_peak.

    The base current ib = |z21 / (z22 + Zc(ib))| im is found by damped fixed-point iteration.
    """
    if not im_peak > 0.0:
        raise ModelError(f"the motional current must be positive, got {im_peak!r}")
    base = loading.core_share(core.at(core.current[0])) * im_peak
    for _ in range(FIXED_POINT_STEPS):
        impedance = core.at(base)
        update = loading.core_share(impedance) * im_peak
        if abs(update - base) <= FIXED_POINT_TOLERANCE * im_peak:
            return loading.terminal_impedance(impedance), update
        base = 0.5 * (base + update)
    raise ModelError(f"the base current did not settle at {im_peak * 1e6:.4g} uA of motional current")


def dipolar_rows(loading, core, currents):
    """(im_peak, rd, xd) rows of the model at the motional currents given."""
    rows = []
    for im_peak in currents:
        impedance, _ = circuit_impedance(loading, core, float(im_peak))
        rows.append((float(im_peak), impedance.real, impedance.imag))
    return rows


def motional_range(loading, core, points=400):
    """Motional currents from the core table's first row to its last, on a uniform grid."""
    low = core.current[0] / loading.core_share(core.impedance[0])
    high = core.current[-1] / loading.core_share(core.impedance[-1])
    if not high > low:
        raise ModelError("the core table spans no motional current")
    # The top end is pulled in so that the base current stays inside the table
    return np.linspace(low, high * 0.999, points)


def equilibrium(loading, core, crystal=CRYSTAL, points=400):
    rows = dipolar_rows(loading, core, motional_range(loading, core, points))
    try:
        return dipolar.solve(rows, crystal.rm, crystal.lm, crystal.cm), rows
    except DipolarError as error:
        raise ModelError(f"model: {error}") from None


def rd_error_pct(rd, crystal=CRYSTAL):
    """Distance of a transistor Rd from -Rm, in percent of Rm."""
    return abs(rd + crystal.rm) / crystal.rm * 100.0


# REGULATOR
def period_average(time, signal, period):
    """Moving average over one period, on the samples' own times."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    weights = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (signal[1:] + signal[:-1]))))
    start = time - period
    inside = start >= time[0]
    if not np.any(inside):
        raise ModelError("the record is shorter than one period")
    earlier = np.interp(start[inside], time, weights)
    return time[inside], (weights[inside] - earlier) / period


def settling_time(time, signal, period, before):
    """Last time the response to a step from the level before lies more than 1/e of the step from its end.

    It is the time constant of a first-order response, and the decay of the ringing of an
    underdamped one. The level at the end is the mean of the record's last period.
    """
    time, average = period_average(time, signal, period)
    if time.size < 4:
        raise ModelError("a step response needs at least four samples after one period")
    final = float(np.mean(average[time >= time[-1] - period]))
    change = before - final
    if abs(change) <= 1e-9 * max(1.0, abs(final)):
        raise ModelError("the step response does not move")
    # The average at t stands for the period before it, centred half a period earlier
    start = time[0] - period
    outside = np.nonzero(np.abs(average - final) > abs(change) / math.e)[0]
    if outside.size == 0:
        return period / 2.0
    last = int(outside[-1])
    if time[last] > time[0] + 0.8 * (time[-1] - time[0]):
        raise ModelError("the step response has not settled in the first 80 % of the record")
    return float(time[last + 1] - period / 2.0 - start)


# START-UP ENVELOPE
@dataclass(frozen=True)
class Envelope:
    time: np.ndarray  # s
    im_peak: np.ndarray  # A
    regulated: np.ndarray  # A, the amplitude that the regulator has settled to


def envelope(rows, delay, im_start, stop, steps, crystal=CRYSTAL):
    """Crystal envelope from im_start, by RK4 with a fixed number of steps.

        dA/dt = -(Rm + Rd(S)) A / (2 Lm)
        tau dS/dt = A - S

    Rd is the model's settled table, taken at the amplitude S that the regulator has followed
    through its delay tau. Below the table's first row Rd is the small-signal value.
    """
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2:
        raise ModelError("the envelope needs at least two (im, rd, xd) rows")
    if not (delay > 0.0 and im_start > 0.0 and stop > 0.0 and steps >= 10):
        raise ModelError("delay, start current and stop time must be positive, with ten steps or more")

    def rd(level):
        return float(np.interp(level, table[:, 0], table[:, 1]))

    def slope(state):
        amplitude, regulated = state
        return np.array([-(crystal.rm + rd(regulated)) * amplitude / (2.0 * crystal.lm),
                         (amplitude - regulated) / delay])

    step = stop / steps
    state = np.array([im_start, im_start])
    history = [state]
    for _ in range(steps):
        k1 = slope(state)
        k2 = slope(state + 0.5 * step * k1)
        k3 = slope(state + 0.5 * step * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4)
        history.append(state)
    history = np.array(history)
    return Envelope(np.linspace(0.0, stop, steps + 1), history[:, 0], history[:, 1])


def startup_time(result, target, fraction=0.9):
    """First time at which the envelope reaches fraction * target."""
    reached = np.nonzero(result.im_peak >= fraction * target)[0]
    if reached.size == 0:
        raise ModelError(f"the envelope stays below {fraction:.0%} of {target * 1e6:.4g} uA")
    index = int(reached[0])
    if index == 0:
        return 0.0
    level = fraction * target
    low, high = result.im_peak[index - 1], result.im_peak[index]
    return float(result.time[index - 1] + (level - low) / (high - low) * (result.time[index] - result.time[index - 1]))


def regulator_damping(im_eq, rd_slope, delay, crystal=CRYSTAL):
    """Damping ratio of the amplitude loop about its equilibrium.

    Linearised, dA/dt = -a dS with a = A0 dRd/dA / (2 Lm), and tau dS/dt = dA - dS, so
    s^2 + s/tau + a/tau = 0 and zeta = 1 / (2 sqrt(a tau)). The loop only settles for a
    positive slope, where more amplitude means less gain.
    """
    if not rd_slope > 0.0:
        raise ModelError(f"Rd falls with amplitude ({rd_slope:.4g} ohm/A) at the equilibrium, which is not stable")
    rate = im_eq * rd_slope / (2.0 * crystal.lm)
    return 1.0 / (2.0 * math.sqrt(rate * delay))


def rd_slope_at(rows, im_peak):
    table = np.asarray(rows, dtype=float)
    index = int(np.clip(np.searchsorted(table[:, 0], im_peak), 1, table.shape[0] - 1))
    (im_low, rd_low), (im_high, rd_high) = table[index - 1, :2], table[index, :2]
    return float((rd_high - rd_low) / (im_high - im_low))


# PHASE NOISE
def loaded_q(frequency, loss, crystal=CRYSTAL):
    """Q of the motional branch with the loading's series loss added to Rm."""
    if not loss > -crystal.rm:
        raise ModelError(f"series loss {loss:.4g} ohm leaves no positive resistance")
    return 2.0 * math.pi * frequency * crystal.lm / (crystal.rm + loss)


def leeson_dbc(offset, density, amplitude, frequency, q_loaded):
    """L(fm) of in-loop white noise e (V/rtHz) at the base: e^2 / A^2 (1 + (f0 / (2 QL fm))^2)."""
    offset = np.asarray(offset, dtype=float)
    return 10.0 * np.log10(density**2 / amplitude**2 * (1.0 + (frequency / (2.0 * q_loaded * offset)) ** 2))


def additive_dbc(density, amplitude):
    """L(fm) of white noise e (V/rtHz) beside a carrier of peak amplitude A, outside the loop."""
    return 10.0 * np.log10(np.asarray(density, dtype=float) ** 2 / amplitude**2)


def threshold_dbc(conversion, density):
    """L(fm) of a noise e (V/rtHz) at the offset, turned into edge phase at K (rad/V): K^2 e^2 / 2."""
    return 10.0 * np.log10(abs(conversion) ** 2 * np.asarray(density, dtype=float) ** 2 / 2.0)


def power_sum_dbc(*shares):
    return 10.0 * np.log10(sum(10.0 ** (np.asarray(share, dtype=float) / 10.0) for share in shares))

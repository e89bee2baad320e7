import math

import numpy as np


class EdgeError(ValueError):
    pass


def _samples(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise EdgeError("time and signal must be matching 1-D arrays of at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise EdgeError("time or signal holds a non-finite value")
    if np.any(np.diff(time) <= 0.0):
        raise EdgeError("time must rise strictly")
    return time, signal


def rising_edges(time, signal, threshold):
    """Times at which the signal rises through the threshold, interpolated between samples."""
    time, signal = _samples(time, signal)
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    if index.size == 0:
        raise EdgeError(f"the signal never rises through {threshold:.6g}")

    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges_between(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


def modulation_fit(reference, modulated, tone_frequency):
    """Phasor of the phase modulation at the tone frequency, and its standard error.

    The phase of edge k is -2 pi (modulated[k] - reference[k]) / period, so a late edge is a
    phase lag. The phasor P gives the phase as Re{P exp(j w t)} with t the simulator's time.
    The standard error comes from the scatter left by the fit, taken as independent per edge.
    """
    reference = np.asarray(reference, dtype=float)
    modulated = np.asarray(modulated, dtype=float)
    if reference.ndim != 1 or reference.size < 8:
        raise EdgeError(f"{reference.size} reference edges, at least 8 are needed")
    if modulated.shape != reference.shape:
        raise EdgeError(f"{modulated.size} modulated edges against {reference.size} reference edges")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(modulated))):
        raise EdgeError("an edge time is not finite")
    periods = np.diff(reference)
    if np.any(periods <= 0.0):
        raise EdgeError("reference edges must rise strictly")

    period = float(np.mean(periods))
    shift = modulated - reference
    if np.max(np.abs(shift)) > period / 4.0:
        raise EdgeError("the two runs' edges do not pair up within a quarter period")
    span = reference[-1] - reference[0]
    if span * tone_frequency < 0.9:
        raise EdgeError(f"the edges span {span * tone_frequency:.3g} tone periods, at least 0.9 are needed")

    # Offset and drift terms absorb the slow settling that the two runs do not share exactly
    phase = -2.0 * math.pi * shift / period
    w = 2.0 * math.pi * tone_frequency
    centre = reference - reference[0] - span / 2.0
    basis = np.column_stack((np.cos(w * reference), np.sin(w * reference),
                             np.ones_like(reference), centre / span))
    (a, b, c, d), *_ = np.linalg.lstsq(basis, phase, rcond=None)
    scatter = phase - basis @ np.array([a, b, c, d])
    error = float(np.sqrt(np.sum(scatter**2) / (reference.size - 4) * 2.0 / reference.size))
    return complex(a, -b), error


def phase_modulation(reference, modulated, tone_frequency):
    return modulation_fit(reference, modulated, tone_frequency)[0]


def conversion(reference, modulated, tone_amplitude, tone_frequency):
    """Phase modulation per volt of a tone A sin(w t), in rad/V; real for an instant response."""
    return conversion_fit(reference, modulated, tone_amplitude, tone_frequency)[0]


def conversion_fit(reference, modulated, tone_amplitude, tone_frequency):
    """Conversion in rad/V and its standard error."""
    if not tone_amplitude > 0.0:
        raise EdgeError("the tone amplitude must be positive")
    tone = complex(0.0, -tone_amplitude)  # A sin(wt) = Re{-jA exp(jwt)}
    phasor, error = modulation_fit(reference, modulated, tone_frequency)
    return phasor / tone, error / tone_amplitude


def tone_conversions(edges, carrier, tones):
    """Phase modulation per volt of each tone A sin(2 pi f t), fitted jointly on one run's edges.

    The phase of edge k is -2 pi carrier (edges[k] - edges[0] - k / carrier), so a late edge is a
    phase lag. Offset, drift and curvature terms absorb the slow settling of the run. tones maps
    a name to (frequency, amplitude); the result maps it to (conversion, standard error), with
    the conversion complex and real for an instant response.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 16:
        raise EdgeError(f"{edges.size} edges, at least 16 are needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0.0):
        raise EdgeError("edge times must be finite and rise strictly")
    if not carrier > 0.0 or not tones:
        raise EdgeError("a positive carrier and at least one tone are needed")
    period = 1.0 / carrier
    count = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(count) != 1.0):
        raise EdgeError("an edge is missing or doubled against the carrier period")

    span = edges[-1] - edges[0]
    phase = -2.0 * math.pi * carrier * (edges - edges[0] - count * period)
    centre = (edges - edges[0] - span / 2.0) / span
    columns = [np.ones_like(edges), centre, centre**2]
    for name, (frequency, amplitude) in tones.items():
        if not (frequency > 0.0 and amplitude > 0.0):
            raise EdgeError(f"tone {name} needs a positive frequency and amplitude")
        if span * frequency < 0.9:
            raise EdgeError(f"the edges span {span * frequency:.3g} periods of tone {name}, at least 0.9 are needed")
        w = 2.0 * math.pi * frequency
        columns += [np.cos(w * edges), np.sin(w * edges)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, phase, rcond=None)
    scatter = phase - basis @ solution
    error = float(np.sqrt(np.sum(scatter**2) / (edges.size - basis.shape[1]) * 2.0 / edges.size))

    result = {}
    for index, (name, (frequency, amplitude)) in enumerate(tones.items()):
        a, b = solution[3 + 2 * index], solution[4 + 2 * index]
        tone = complex(0.0, -amplitude)  # A sin(wt) = Re{-jA exp(jwt)}
        result[name] = (complex(a, -b) / tone, error / amplitude)
    return result

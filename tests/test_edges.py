import math

import numpy as np
import pytest

from bleu_quartz import edges as edges_module
from bleu_quartz.edges import EdgeError, conversion, conversion_fit, edges_between, phase_modulation, rising_edges

CARRIER = 40e6
PERIOD = 1 / CARRIER
TONE = 100e3


def uneven_time(stop, per_period=60, seed=3):
    rng = np.random.default_rng(seed)
    count = int(round(stop / PERIOD * per_period))
    steps = rng.uniform(0.5, 1.5, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


def modulated_edges(gain, amplitude, count=400, offset=0.0, drift=0.0):
    reference = 0.3e-9 + PERIOD * np.arange(count)
    phase = gain * amplitude * np.sin(2 * math.pi * TONE * reference) + offset + drift * reference
    return reference, reference - phase / (2 * math.pi * CARRIER)


# EDGE TIMES
def test_ramp_crosses_where_expected():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.2, 0.8, 0.9, 1.0])

    assert rising_edges(time, signal, 0.5) == pytest.approx([1.5])
    assert rising_edges(time, signal, 0.85) == pytest.approx([2.5])


def test_sine_edges_at_known_times():
    time = uneven_time(20 * PERIOD)
    signal = 0.6 + 0.5 * np.sin(2 * math.pi * CARRIER * time)

    edges = rising_edges(time, signal, 0.6)
    late = rising_edges(time, signal, 0.85)

    assert edges.size == 19
    assert edges == pytest.approx(PERIOD * np.arange(1, 20), abs=5e-13)
    expected = PERIOD * (np.arange(20) + math.asin(0.5) / (2 * math.pi))
    assert late == pytest.approx(expected, abs=1e-11)


def test_falling_edges_are_not_taken():
    time = np.arange(9.0)
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0])

    edges = rising_edges(time, signal, 0.5)

    assert list(edges) == [0.5, 2.5, 4.5, 6.5]


def test_edges_between_keeps_the_window():
    assert list(edges_between([1.0, 2.0, 3.0, 4.0], 2.0, 3.5)) == [2.0, 3.0]


# PHASE MODULATION
@pytest.mark.parametrize("gain", [0.67, -1.31])
def test_known_modulation_is_recovered(gain):
    reference, modulated = modulated_edges(gain, 1e-3)

    value = conversion(reference, modulated, 1e-3, TONE)

    assert value.real == pytest.approx(gain, rel=1e-3)
    assert abs(value.imag) < 1e-3 * abs(gain)


def test_late_edges_are_a_phase_lag():
    reference = PERIOD * np.arange(400)
    delay = 5e-12 * np.sin(2 * math.pi * TONE * reference)

    value = phase_modulation(reference, reference + delay, TONE)

    assert value == pytest.approx(complex(0.0, 2 * math.pi * CARRIER * 5e-12), rel=1e-3)


def test_quadrature_modulation_keeps_its_phase():
    reference = PERIOD * np.arange(400)
    phase = 2e-3 * np.cos(2 * math.pi * TONE * reference)

    value = conversion(reference, reference - phase / (2 * math.pi * CARRIER), 1e-3, TONE)

    assert value == pytest.approx(complex(0.0, 2.0), rel=1e-3)


def test_offset_and_drift_do_not_leak_into_the_tone():
    reference, modulated = modulated_edges(0.67, 1e-3, offset=4e-3, drift=3e2)

    assert conversion(reference, modulated, 1e-3, TONE).real == pytest.approx(0.67, rel=2e-3)


def test_scatter_sets_the_standard_error():
    reference, modulated = modulated_edges(0.67, 10e-3)
    rng = np.random.default_rng(11)
    jitter = rng.normal(0.0, 7e-12, reference.size)

    value, error = conversion_fit(reference, modulated + jitter, 10e-3, TONE)
    clean, none = conversion_fit(reference, modulated, 10e-3, TONE)

    # 7 ps is 1.76 mrad at 40 MHz, over 400 edges sqrt(2/400) of that, per 10 mV
    assert error == pytest.approx(1.759e-3 * math.sqrt(2 / 400) / 10e-3, rel=0.15)
    assert abs(value.real - 0.67) < 4 * error
    assert clean.real == pytest.approx(0.67, rel=1e-6)
    assert none < 1e-9


# BAD INPUT
@pytest.mark.parametrize("time, signal, message", [
    ([0.0], [0.0], "at least two"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "matching"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise strictly"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], "non-finite"),
    ([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], "never rises"),
])
def test_bad_waveform_fails(time, signal, message):
    with pytest.raises(EdgeError, match=message):
        rising_edges(time, signal, 0.5)


def test_missing_edge_fails():
    reference, modulated = modulated_edges(0.67, 1e-3)
    with pytest.raises(EdgeError, match="399 modulated edges"):
        phase_modulation(reference, modulated[:-1], TONE)


def test_slipped_edge_fails():
    reference, modulated = modulated_edges(0.67, 1e-3)
    with pytest.raises(EdgeError, match="pair up"):
        phase_modulation(reference[:-1], modulated[1:], TONE)


def test_short_record_fails():
    reference, modulated = modulated_edges(0.67, 1e-3, count=200)
    with pytest.raises(EdgeError, match="tone periods"):
        phase_modulation(reference, modulated, TONE)


def test_garbled_edge_fails():
    reference, modulated = modulated_edges(0.67, 1e-3)
    modulated[7] = float("inf")
    with pytest.raises(EdgeError, match="not finite"):
        phase_modulation(reference, modulated, TONE)


def test_zero_tone_fails():
    reference, modulated = modulated_edges(0.67, 1e-3)
    with pytest.raises(EdgeError, match="positive"):
        conversion(reference, modulated, 0.0, TONE)


# ONE RUN, SEVERAL TONES
def multitone_edges(carrier, tones, count=400, start=4.2e-6):
    """Edges whose phase carries K A sin(2 pi f t) for each tone; a late edge is a lag."""
    ideal = start + np.arange(count) / carrier
    phase = sum(conversion * amplitude * np.sin(2 * math.pi * frequency * ideal)
                for frequency, amplitude, conversion in tones)
    return ideal - phase / (2 * math.pi * carrier)


def test_tone_conversions_recovers_each_tone_with_its_sign():
    tones = {"first": (100e3, 10e-3), "second_p": (200e3, 10e-3), "second_n": (300e3, 10e-3)}
    edges = multitone_edges(40e6, [(100e3, 10e-3, 0.9), (200e3, 10e-3, 1.4), (300e3, 10e-3, -1.4)])
    result = edges_module.tone_conversions(edges, 40e6, tones)
    assert result["first"][0].real == pytest.approx(0.9, rel=0.02)
    assert result["second_p"][0].real == pytest.approx(1.4, rel=0.02)
    assert result["second_n"][0].real == pytest.approx(-1.4, rel=0.02)
    assert abs(result["first"][0].imag) < 0.02


def test_tone_conversions_keeps_the_tones_apart():
    tones = {"first": (100e3, 10e-3), "second_p": (200e3, 10e-3)}
    edges = multitone_edges(40e6, [(200e3, 10e-3, 1.0)])
    result = edges_module.tone_conversions(edges, 40e6, tones)
    assert abs(result["first"][0]) < 0.02
    assert result["second_p"][0].real == pytest.approx(1.0, rel=0.02)


def test_tone_conversions_scales_with_the_tone_amplitude():
    edges = multitone_edges(40e6, [(100e3, 20e-3, 0.5)])
    result = edges_module.tone_conversions(edges, 40e6, {"first": (100e3, 10e-3)})
    assert result["first"][0].real == pytest.approx(1.0, rel=0.02)


def test_tone_conversions_rejects_a_missing_edge_or_short_record():
    edges = multitone_edges(40e6, [(100e3, 10e-3, 1.0)])
    with pytest.raises(EdgeError):
        edges_module.tone_conversions(np.delete(edges, 200), 40e6, {"first": (100e3, 10e-3)})
    with pytest.raises(EdgeError):
        edges_module.tone_conversions(edges[:100], 40e6, {"first": (100e3, 10e-3)})
    with pytest.raises(EdgeError):
        edges_module.tone_conversions(edges, 40e6, {})

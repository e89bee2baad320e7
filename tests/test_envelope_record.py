import math

import numpy as np
import pytest

from bleu_quartz.envelope_record import RecordError, peak_envelope, startup


def growing_sine(start=10e-6, settled=400e-6, rate=4e4, stop=400e-6, frequency=39.98e6):
    """Logistic envelope from start to settled, on a sine near the carrier."""
    time = np.arange(0.0, stop, 1.0 / frequency / 16)
    envelope = settled / (1.0 + (settled / start - 1.0) * np.exp(-rate * time))
    return time, envelope * np.sin(2 * math.pi * frequency * time), envelope


def test_peak_envelope_follows_the_amplitude():
    time, current, envelope = growing_sine()
    centres, peaks = peak_envelope(time, current)
    assert peaks[0] == pytest.approx(10e-6, rel=0.02)
    assert peaks[-1] == pytest.approx(400e-6, rel=0.01)
    assert np.interp(100e-6, centres, peaks) == pytest.approx(np.interp(100e-6, time, envelope), rel=0.02)


def test_startup_time_of_a_known_envelope():
    time, current, _ = growing_sine()
    settled, reached = startup(*peak_envelope(time, current))
    # Logistic: 0.9 of settled where exp(-r t) = (1/0.9 - 1) / (settled/start - 1)
    expected = -math.log((1 / 0.9 - 1) / (400 / 10 - 1)) / 4e4
    assert settled == pytest.approx(400e-6, rel=0.01)
    assert reached == pytest.approx(expected, rel=0.01)


def test_startup_of_a_short_or_falling_record_fails():
    time, current, _ = growing_sine(stop=15e-6)
    with pytest.raises(RecordError):
        startup(*peak_envelope(time, current))
    time = np.arange(0.0, 100e-6, 1e-9)
    falling = 400e-6 * np.exp(-time / 50e-6) * np.sin(2 * math.pi * 40e6 * time)
    with pytest.raises(RecordError):
        startup(*peak_envelope(time, falling))
    with pytest.raises(RecordError):
        peak_envelope(time[:10], falling[:10])

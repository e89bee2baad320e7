import math

import numpy as np
import pytest

from bleu_quartz.waveform import WaveformError, fit_sine, impedance, mean, read_wrdata, window

FREQUENCY = 40e6
W = 2 * math.pi * FREQUENCY
HEADER = "time v(xc) i(vmot)"


def uneven_time(periods=10, per_period=50, seed=1):
    # Steps vary by a factor of three, as a simulator's do
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, periods * per_period)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (periods / FREQUENCY) / time[-1]


def test_fit_recovers_amplitude_phase_and_offset():
    time = uneven_time()
    signal = 0.3 * np.cos(W * time + 0.7) + 0.05

    fit = fit_sine(time, signal, FREQUENCY)

    assert fit.amplitude == pytest.approx(0.3, rel=1e-6)
    assert np.angle(fit.phasor) == pytest.approx(0.7, abs=1e-6)
    assert fit.offset == pytest.approx(0.05, abs=1e-7)
    assert fit.residual < 1e-6


def test_fit_rejects_harmonics_over_whole_periods():
    time = uneven_time(per_period=80)
    signal = (1e-3 * np.cos(W * time - 1.2) + 4e-4 * np.cos(2 * W * time + 0.3)
              + 3e-4 * np.sin(3 * W * time))

    fit = fit_sine(time, signal, FREQUENCY)

    assert fit.amplitude == pytest.approx(1e-3, rel=1e-3)
    assert np.angle(fit.phasor) == pytest.approx(-1.2, abs=1e-3)


def test_sine_lags_cosine_by_quarter_period():
    time = uneven_time()
    fit = fit_sine(time, np.sin(W * time), FREQUENCY)

    assert fit.phasor.real == pytest.approx(0.0, abs=1e-6)
    assert fit.phasor.imag == pytest.approx(-1.0, rel=1e-6)


def test_capacitor_gives_negative_reactance():
    time = uneven_time()
    capacitance = 15e-12
    current = 1e-3 * np.cos(W * time)
    voltage = 1e-3 / (W * capacitance) * np.sin(W * time)

    z = impedance(fit_sine(time, voltage, FREQUENCY), fit_sine(time, current, FREQUENCY))

    assert z.real == pytest.approx(0.0, abs=1e-3)
    assert z.imag == pytest.approx(-1 / (W * capacitance), rel=1e-6)


def test_inductor_gives_positive_reactance():
    time = uneven_time()
    inductance = 1.5e-9
    current = 2e-3 * np.cos(W * time + 0.4)
    voltage = -2e-3 * W * inductance * np.sin(W * time + 0.4)

    z = impedance(fit_sine(time, voltage, FREQUENCY), fit_sine(time, current, FREQUENCY))

    assert z.imag == pytest.approx(W * inductance, rel=1e-6)
    assert z.real == pytest.approx(0.0, abs=1e-6)


def test_negative_resistance_with_reactance():
    time = uneven_time()
    z_known = complex(-143.5, -229.1)
    current = 180e-6 * np.cos(W * time + 2.0)
    voltage = 180e-6 * abs(z_known) * np.cos(W * time + 2.0 + np.angle(z_known)) + 1.1

    z = impedance(fit_sine(time, voltage, FREQUENCY), fit_sine(time, current, FREQUENCY))

    assert z.real == pytest.approx(-143.5, rel=1e-6)
    assert z.imag == pytest.approx(-229.1, rel=1e-6)


def test_zero_current_fails():
    time = uneven_time()
    fit = fit_sine(time, np.zeros_like(time), FREQUENCY)
    with pytest.raises(WaveformError, match="zero"):
        impedance(fit, fit)


def test_fit_needs_rising_time():
    time = uneven_time()
    with pytest.raises(WaveformError, match="rise"):
        fit_sine(time[::-1], np.cos(W * time), FREQUENCY)


def test_mean_of_uneven_samples():
    time = uneven_time()
    signal = 2.5 + np.cos(W * time)

    assert mean(time, signal) == pytest.approx(2.5, abs=1e-4)


def test_window_interpolates_its_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    points, (signal,) = window(time, [time * 10], 0.5, 2.0)

    assert list(points) == [0.5, 1.0, 2.0]
    assert list(signal) == [5.0, 10.0, 20.0]
    with pytest.raises(WaveformError, match="outside"):
        window(time, [time], 2.0, 4.0)


def write(path, text):
    path.write_text(text)
    return path


def test_read_columns_by_name(tmp_path):
    path = write(tmp_path / "w.data",
                 " time  i(vmot)  v(xc)\n 0.0e+00 1.0e-03 -2.0e-01\n 1.0e-09 2.0e-03 -3.0e-01\n")

    columns = read_wrdata(path, ("time", "v(xc)", "i(vmot)"))

    assert list(columns["v(xc)"]) == [-0.2, -0.3]
    assert list(columns["i(vmot)"]) == [1e-3, 2e-3]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.data", ("time",))


def test_empty_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write(tmp_path / "w.data", ""), ("time",))


def test_header_only_fails(tmp_path):
    with pytest.raises(WaveformError, match="0 data rows"):
        read_wrdata(write(tmp_path / "w.data", HEADER + "\n"), ("time",))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "w.data", "time v(xc)\n0 1\n1e-9 2\n")
    with pytest.raises(WaveformError, match=r"i\(vmot\) missing"):
        read_wrdata(path, ("time", "v(xc)", "i(vmot)"))


@pytest.mark.parametrize("line, message", [
    ("1.0e-09 2.0e-01 abc", "not a number"),
    ("1.0e-09 2.0e-01", "2 fields"),
    ("1.0e-09 2.0e-01 3.0e-03 4.0", "4 fields"),
    ("1.0e-09 nan 3.0e-03", "non-finite"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = write(tmp_path / "w.data", f"{HEADER}\n0.0 1.0e-01 2.0e-03\n{line}\n2.0e-09 1.0e-01 2.0e-03\n")
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path, ("time", "v(xc)", "i(vmot)"))

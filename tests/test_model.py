import math

import numpy as np
import pytest

from bleu_quartz import model
from bleu_quartz.dipolar import CRYSTAL
from bleu_quartz.model import CoreTable, ModelError, TwoPort


# A shunt Zp at the terminal and a series Zs to the base: Zin = Zp || (Zs + Zc)
SHUNT = complex(0.0, -1000.0)
SERIES = complex(5.0, 10.0)
NETWORK = TwoPort(z11=SHUNT, z12=SHUNT, z21=SHUNT, z22=SHUNT + SERIES)


def parallel(a, b):
    return a * b / (a + b)


def linear_core(rd_at_zero, slope, reactance=-200.0, top=1e-3, points=21):
    currents = np.linspace(10e-6, top, points)
    return CoreTable.from_rows([(current, complex(rd_at_zero + slope * current, reactance)) for current in currents])


def test_two_port_terminal_impedance_is_the_shunt_across_series_and_core():
    core = complex(-150.0, -250.0)
    assert NETWORK.terminal_impedance(core) == pytest.approx(parallel(SHUNT, SERIES + core))
    assert NETWORK.core_share(core) == pytest.approx(abs(SHUNT / (SHUNT + SERIES + core)))


def test_circuit_impedance_with_a_constant_core():
    core = CoreTable.from_rows([(10e-6, complex(-150.0, -250.0)), (1e-3, complex(-150.0, -250.0))])
    impedance, base = model.circuit_impedance(NETWORK, core, 400e-6)
    assert impedance == pytest.approx(parallel(SHUNT, SERIES + complex(-150.0, -250.0)))
    assert base == pytest.approx(400e-6 * NETWORK.core_share(complex(-150.0, -250.0)))


def test_circuit_impedance_settles_the_base_current():
    core = linear_core(-200.0, 4e5)
    impedance, base = model.circuit_impedance(NETWORK, core, 500e-6)
    assert base == pytest.approx(NETWORK.core_share(core.at(base)) * 500e-6, rel=1e-6)
    assert impedance == pytest.approx(NETWORK.terminal_impedance(core.at(base)), rel=1e-6)


def test_core_table_rejects_garbled_rows():
    with pytest.raises(ModelError):
        CoreTable.from_rows([(10e-6, complex(-1.0, 0.0))])
    with pytest.raises(ModelError):
        CoreTable.from_rows([(10e-6, "x"), (20e-6, 1.0)])
    with pytest.raises(ModelError):
        CoreTable.from_rows([(10e-6, 1.0), (10e-6, 2.0)])
    with pytest.raises(ModelError):
        CoreTable.from_rows([(10e-6, float("nan")), (20e-6, 2.0)])
    with pytest.raises(ModelError):
        linear_core(-200.0, 4e5).at(2e-3)


def test_equilibrium_of_a_core_alone():
    # Near-open loading: Rd follows the core, -100 + 0.25 ohm/uA, so Rd = -25 at 300 uA
    loading = TwoPort(z11=1e9 + 0j, z12=1e9 + 0j, z21=1e9 + 0j, z22=1e9 + 0j)
    result, rows = model.equilibrium(loading, linear_core(-100.0, 2.5e5))
    assert result.im_peak == pytest.approx(300e-6, rel=2e-3)
    assert result.rd == pytest.approx(-CRYSTAL.rm)
    assert rows[0][1] < -CRYSTAL.rm < rows[-1][1]


def test_equilibrium_of_a_falling_curve_fails():
    loading = TwoPort(z11=1e9 + 0j, z12=1e9 + 0j, z21=1e9 + 0j, z22=1e9 + 0j)
    with pytest.raises(ModelError):
        model.equilibrium(loading, linear_core(100.0, -2.5e5))
    with pytest.raises(ModelError):
        model.equilibrium(loading, linear_core(-300.0, 1e4))


def test_rd_error_in_both_directions():
    assert model.rd_error_pct(-22.5) == pytest.approx(10.0)
    assert model.rd_error_pct(-27.5) == pytest.approx(10.0)
    assert model.rd_error_pct(-25.0) == pytest.approx(0.0)
    assert model.rd_error_pct(25.0) == pytest.approx(200.0)


def test_settling_time_of_a_first_order_step_with_ripple():
    time = np.arange(0.0, 6e-6, 0.5e-9)
    for tau in (0.3e-6, 0.6e-6):
        sink = 0.2 + 0.1 * np.exp(-time / tau) + 0.005 * np.sin(2 * math.pi * 40e6 * time)
        assert model.settling_time(time, sink, 25e-9, before=0.3) == pytest.approx(tau, rel=0.05)
    # A rising response gives the same time as a falling one
    rising = 0.3 - 0.1 * np.exp(-time / 0.6e-6)
    assert model.settling_time(time, rising, 25e-9, before=0.2) == pytest.approx(0.6e-6, rel=0.05)


def test_settling_time_of_a_ringing_step_is_its_decay():
    # An undershoot larger than the step itself, decaying with 0.5 us
    time = np.arange(0.0, 8e-6, 0.5e-9)
    sink = 0.25 + 0.05 * np.exp(-time / 0.5e-6) * np.cos(2 * math.pi * 1e6 * time) - 0.05 * np.exp(-time / 0.05e-6)
    settled = model.settling_time(time, sink, 25e-9, before=0.25 + 0.02)
    assert 0.5e-6 < settled < 1.5e-6


def test_settling_time_of_a_still_or_unsettled_signal_fails():
    time = np.arange(0.0, 2e-6, 1e-9)
    with pytest.raises(ModelError):
        model.settling_time(time, np.full_like(time, 0.3), 25e-9, before=0.3)
    with pytest.raises(ModelError):
        model.settling_time(time[:10], np.full(10, 0.3), 25e-9, before=0.2)
    with pytest.raises(ModelError):
        model.settling_time(time, 0.25 + 0.05 * np.cos(2 * math.pi * 2e6 * time), 25e-9, before=0.3)


def test_envelope_grows_at_the_small_signal_rate():
    rows = [(1e-6, -125.0, -200.0), (1e-3, -125.0, -200.0)]
    result = model.envelope(rows, 0.5e-6, 1e-6, 100e-6, 2000)
    rate = (125.0 - CRYSTAL.rm) / (2.0 * CRYSTAL.lm)
    assert result.im_peak[-1] == pytest.approx(1e-6 * math.exp(rate * 100e-6), rel=1e-3)
    target = 1e-6 * math.exp(rate * 80e-6) / 0.9
    assert model.startup_time(result, target) == pytest.approx(80e-6, rel=2e-3)


def test_envelope_settles_at_the_crossing():
    currents = np.linspace(1e-6, 1e-3, 50)
    rows = [(current, -100.0 + 2.5e5 * current, -200.0) for current in currents]
    result = model.envelope(rows, 0.5e-6, 1e-6, 1.5e-3, 30000)
    assert result.im_peak[-1] == pytest.approx(300e-6, rel=1e-3)
    assert np.all(np.diff(result.im_peak) > -1e-12)


def test_startup_time_fails_below_target():
    rows = [(1e-6, -20.0, -200.0), (1e-3, -20.0, -200.0)]
    result = model.envelope(rows, 0.5e-6, 1e-6, 10e-6, 100)
    with pytest.raises(ModelError):
        model.startup_time(result, 400e-6)


def test_regulator_damping():
    zeta = model.regulator_damping(400e-6, 6e5, 0.5e-6)
    rate = 400e-6 * 6e5 / (2.0 * CRYSTAL.lm)
    assert zeta == pytest.approx(1.0 / (2.0 * math.sqrt(rate * 0.5e-6)))
    assert model.regulator_damping(400e-6, 6e5, 2e-6) == pytest.approx(zeta / 2.0)
    with pytest.raises(ModelError):
        model.regulator_damping(400e-6, -6e5, 0.5e-6)


def test_rd_slope_at():
    rows = [(100e-6, -80.0, 0.0), (200e-6, -60.0, 0.0), (300e-6, 0.0, 0.0)]
    assert model.rd_slope_at(rows, 150e-6) == pytest.approx(2e5)
    assert model.rd_slope_at(rows, 250e-6) == pytest.approx(6e5)


def test_phase_noise_terms():
    # e = 1 nV/rtHz beside 0.1 V: -160 dBc/Hz, 3 dB up at f0 / (2 QL)
    assert model.additive_dbc(1e-9, 0.1) == pytest.approx(-160.0)
    assert model.leeson_dbc(1e6, 1e-9, 0.1, 40e6, 20.0) == pytest.approx(-160.0 + 10 * math.log10(2.0))
    assert model.leeson_dbc(1e8, 1e-9, 0.1, 40e6, 20.0) == pytest.approx(-160.0, abs=0.01)
    assert model.threshold_dbc(1.0, 10e-9) == pytest.approx(-160.0 - 10 * math.log10(2.0))
    assert model.threshold_dbc(-2.0, 10e-9) == pytest.approx(model.threshold_dbc(2.0, 10e-9))
    assert model.power_sum_dbc(-150.0, -150.0) == pytest.approx(-150.0 + 10 * math.log10(2.0))


def test_loaded_q():
    assert model.loaded_q(40e6, 0.0) == pytest.approx(2 * math.pi * 40e6 * CRYSTAL.lm / CRYSTAL.rm)
    assert model.loaded_q(40e6, CRYSTAL.rm) == pytest.approx(model.loaded_q(40e6, 0.0) / 2.0)
    with pytest.raises(ModelError):
        model.loaded_q(40e6, -30.0)

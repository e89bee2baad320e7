import math
from pathlib import Path

import pytest

from bleu_quartz.dipolar import CRYSTAL, DipolarError, interpolate, read_table, solve

CASES = Path(__file__).parent / "cases"
RM, LM, CM = CRYSTAL.rm, CRYSTAL.lm, CRYSTAL.cm
AMPLITUDES = (0.5e-3, 1.0e-3, 1.4e-3, 1.6e-3, 2.0e-3)


def linear_rows(rd0=-100.0, rd_slope=50e3, xd0=-250.0, xd_slope=-20e3, amplitudes=AMPLITUDES):
    return [(im, rd0 + rd_slope * im, xd0 + xd_slope * im) for im in amplitudes]


def reactance_residual(frequency, xd):
    w = 2 * math.pi * frequency
    return LM * w - 1 / (CM * w) + xd


def test_series_resonance():
    assert CRYSTAL.series_resonance == pytest.approx(39.9766e6, abs=100)


def test_linear_curve_crosses_at_known_amplitude():
    result = solve(linear_rows(), RM, LM, CM)

    assert result.im_peak == pytest.approx(1.5e-3, rel=1e-9)
    assert result.rd == pytest.approx(-25.0)
    assert result.xd == pytest.approx(-280.0, rel=1e-9)
    assert reactance_residual(result.frequency, result.xd) == pytest.approx(0.0, abs=1e-6)
    # First order: pull = -Xd / (2 Lm ws)
    first_order = 280.0 / (2 * LM * 2 * math.pi * CRYSTAL.series_resonance) * 1e6
    assert result.pull_ppm == pytest.approx(first_order, abs=0.05)
    assert result.pull_ppm == pytest.approx(175.842, abs=1e-3)
    assert result.frequency == pytest.approx(CRYSTAL.series_resonance * (1 + result.pull_ppm * 1e-6), rel=1e-12)


def test_inductive_circuit_pulls_below_resonance():
    result = solve(linear_rows(xd0=250.0, xd_slope=20e3), RM, LM, CM)

    assert result.xd == pytest.approx(280.0, rel=1e-9)
    assert result.pull_ppm == pytest.approx(-175.810, abs=1e-3)
    assert reactance_residual(result.frequency, result.xd) == pytest.approx(0.0, abs=1e-6)


def test_zero_reactance_sits_on_series_resonance():
    result = solve(linear_rows(xd0=0.0, xd_slope=0.0), RM, LM, CM)

    assert result.pull_ppm == pytest.approx(0.0, abs=1e-6)


def test_larger_motional_resistance_moves_the_crossing():
    result = solve(linear_rows(), 50.0, LM, CM)

    assert result.im_peak == pytest.approx(1.0e-3, rel=1e-9)
    assert result.xd == pytest.approx(-270.0, rel=1e-9)


def test_row_order_does_not_matter():
    rows = linear_rows()
    forward = solve(rows, RM, LM, CM)
    backward = solve(rows[::-1], RM, LM, CM)
    shuffled = solve([rows[index] for index in (3, 0, 4, 2, 1)], RM, LM, CM)

    assert backward == forward
    assert shuffled == forward


def test_first_rising_crossing_is_taken():
    # Rd rises through -Rm at 1 mA, falls back below it, and rises again at 3 mA
    rows = [(0.5e-3, -50.0, -250.0), (1.5e-3, 0.0, -260.0), (2.0e-3, -50.0, -270.0),
            (4.0e-3, 0.0, -280.0)]

    for order in (rows, rows[::-1]):
        result = solve(order, RM, LM, CM)
        assert result.im_peak == pytest.approx(1.0e-3, rel=1e-9)
        assert result.xd == pytest.approx(-255.0, rel=1e-9)


def test_row_exactly_at_minus_rm():
    result = solve([(1e-3, -60.0, -200.0), (2e-3, -25.0, -220.0), (3e-3, 10.0, -240.0)], RM, LM, CM)

    assert result.im_peak == pytest.approx(2e-3, rel=1e-12)
    assert result.xd == pytest.approx(-220.0, rel=1e-12)


def test_wrong_sign_curve_has_no_start():
    with pytest.raises(DipolarError, match="no start"):
        solve(linear_rows(rd0=100.0, rd_slope=-50e3), RM, LM, CM)


def test_small_signal_rd_above_minus_rm_has_no_start():
    with pytest.raises(DipolarError, match="no start"):
        solve(linear_rows(rd0=-20.0, rd_slope=10e3), RM, LM, CM)


def test_curve_that_never_reaches_minus_rm():
    with pytest.raises(DipolarError, match="no equilibrium"):
        solve(linear_rows(rd0=-100.0, rd_slope=10e3), RM, LM, CM)


@pytest.mark.parametrize("rows, message", [
    ([], "at least two"),
    ([(1e-3, -50.0, -250.0)], "at least two"),
    ([(1e-3, -50.0, -250.0), (2e-3, math.nan, -250.0)], "non-finite"),
    ([(1e-3, -50.0, -250.0), (2e-3, 0.0, math.inf)], "non-finite"),
    ([(1e-3, -50.0, -250.0), (1e-3, 0.0, -250.0)], "more than once"),
    ([(1e-3, -50.0), (2e-3, 0.0)], "each hold"),
    ([(0.0, -50.0, -250.0), (2e-3, 0.0, -250.0)], "positive"),
    ([(1e-3, "x", -250.0), (2e-3, 0.0, -250.0)], "not numbers"),
])
def test_bad_rows_fail(rows, message):
    with pytest.raises(DipolarError, match=message):
        solve(rows, RM, LM, CM)


def test_bad_crystal_fails():
    with pytest.raises(DipolarError, match="rm"):
        solve(linear_rows(), -25.0, LM, CM)


def test_interpolate_power_in_either_order():
    rows = linear_rows()
    power = [3.0e-3 + 1.5 * im for im, _, _ in rows]

    assert interpolate(rows, power, 1.5e-3) == pytest.approx(5.25e-3, rel=1e-12)
    assert interpolate(rows[::-1], power[::-1], 1.5e-3) == pytest.approx(5.25e-3, rel=1e-12)
    with pytest.raises(DipolarError, match="outside"):
        interpolate(rows, power, 3e-3)


def test_table_file_gives_known_answer():
    result = solve(read_table(CASES / "dipolar_linear.txt"), RM, LM, CM)

    assert result.im_peak == pytest.approx(1.5e-3, rel=1e-9)
    assert result.xd == pytest.approx(-280.0, rel=1e-9)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(DipolarError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


def test_garbled_table_file_fails():
    with pytest.raises(DipolarError, match="not a number"):
        read_table(CASES / "dipolar_garbled.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("# nothing\n", "empty"),
    ("im rd xd\n1e-3 -50 -250\n", "header"),
    ("im_peak_a rd_ohm xd_ohm\n1e-3 -50\n", "expected 3"),
])
def test_malformed_table_file_fails(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(DipolarError, match=message):
        read_table(path)

import math
from pathlib import Path

import numpy as np
import pytest

from bleu_quartz import datasheet
from bleu_quartz.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FREQUENCY = 40e6


# ENVELOPE
def growing_sine(start=200e-6, growth=2.0, periods=200, per_period=50, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, periods * per_period)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= (periods / FREQUENCY) / time[-1]
    amplitude = start * (1.0 + growth * time / time[-1])
    return time, amplitude, amplitude * np.sin(2 * math.pi * FREQUENCY * time + 0.3)


def test_envelope_follows_a_growing_amplitude():
    time, amplitude, signal = growing_sine()

    times, peaks = datasheet.envelope_peaks(time, signal)

    assert peaks.size == pytest.approx(199, abs=1)
    assert np.all(np.diff(times) > 0.0)
    expected = np.interp(times, time, amplitude)
    assert np.max(np.abs(peaks / expected - 1.0)) < 0.005
    assert peaks[-1] / peaks[0] == pytest.approx(amplitude[-1] / amplitude[0], rel=0.02)


def test_envelope_is_the_peak_not_the_swing():
    time, amplitude, signal = growing_sine(growth=0.0)

    _, peaks = datasheet.envelope_peaks(time, signal)

    assert np.mean(peaks) == pytest.approx(200e-6, rel=0.005)


def test_envelope_needs_crossings():
    time = np.linspace(0.0, 1e-6, 100)

    with pytest.raises(DatasheetError, match="zero"):
        datasheet.envelope_peaks(time, np.full_like(time, 1e-3))


# DIPOLAR STEPS
def test_steps_are_read_in_si_units():
    steps = datasheet.read_steps(CASES / "datasheet_post.log")

    assert steps["im"].size == 9
    assert steps["im"][0] == pytest.approx(20e-6)
    assert steps["im"][-1] == pytest.approx(1e-3)
    assert steps["rd"][5] == pytest.approx(2.8)
    assert steps["xd"][2] == pytest.approx(-228.5)
    assert steps["power"][0] == pytest.approx(7.310e-3)


def test_garbled_step_line_fails():
    with pytest.raises(DatasheetError, match=r"datasheet_post_garbled.log:6: garbled"):
        datasheet.read_steps(CASES / "datasheet_post_garbled.log")


def test_log_without_steps_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("im_peak_ua = 396.5\n")

    with pytest.raises(DatasheetError, match="no step lines"):
        datasheet.read_steps(path)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_steps(tmp_path / "post.log")


# SIGN-OFF FIGURES
def test_values_are_read_by_row_and_where():
    values = datasheet.read_values(CASES / "datasheet_values.csv")

    assert values[("rd_small_signal", "ss_hot")] == (pytest.approx(-151.0349493), "ohm", "extracted")
    assert values[("duty_cycle_mismatch", "tt sample 2")][0] == pytest.approx(49.536504635)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,tt,3.7g,mW,extracted\n")

    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(path)


def test_row_missing_from_the_run_is_not_run():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    row = {"name": "rise_time", "figure": "clock.rise_ps", "max": 200, "bench": "clock"}

    cells, netlist, worst = datasheet.row_cells(row, values)

    assert all(cells[corner] == "not run" for corner in datasheet.CORNERS)
    assert worst == "not run"
    assert netlist == ""


def test_corner_missing_from_the_run_is_not_run():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    row = {"name": "motional_current", "figure": "dipolar.im_peak_ua", "min": 200, "max": 1000,
           "bench": "dipolar"}

    cells, netlist, _ = datasheet.row_cells(row, values)

    assert cells["ff_hot"] == "not run"
    assert cells["ss_cold"] == "410.1"
    assert netlist == "extracted"


def test_rows_at_one_corner_and_over_samples():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    power = {"name": "power", "figure": "dipolar.power_mw", "max": 5.5, "corners": ["tt"], "bench": "dipolar"}
    mismatch = {"name": "duty_cycle_mismatch", "figure": "clock.duty_pct", "min": 45, "max": 55,
                "samples": 30, "bench": "clock"}

    power_cells, _, _ = datasheet.row_cells(power, values)
    mismatch_cells, _, worst = datasheet.row_cells(mismatch, values)

    assert power_cells["tt"] == "3.79"
    assert power_cells["ss_hot"] == ""
    assert mismatch_cells["tt"] == "49.46 to 49.61 (3 samples)"
    assert mismatch_cells["ss_hot"] == ""
    assert worst == "49.46 (tt sample 3)"


def test_model_row_is_marked_model_even_when_not_run():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    row = {"name": "model_agreement", "figure": "model.rd_error_pct", "max": 10, "bench": "model"}

    cells, netlist, _ = datasheet.row_cells(row, values)

    assert netlist == "model"
    assert cells["tt"] == "not run"


def test_every_row_of_the_configuration_is_in_the_table():
    rows = datasheet.read_rows(ROOT)
    names = [row["name"] for row in rows]

    assert names[0] == "oscillation_typical"
    assert "ldo_startup_novdd" in names and "phase_noise_floor" in names
    assert names.index("power") < names.index("ldo_startup_novdd")
    text = datasheet.figure_table(rows, {}, Path("build/signoff/xo"))
    assert text.startswith(".. Generated by make datasheet (bleu_quartz/datasheet.py)")
    assert all(f"``{name}``" in text for name in names)


# WORST
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit(order):
    values = dict(list({"tt": -240.6, "ss_hot": -151.0, "ff_cold": -277.8}.items())[::order])

    assert datasheet.worst(values, high=-125) == ("ss_hot", -151.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_limit(order):
    values = dict(list({"tt": 66.5, "ff_cold": 53.7, "ss_hot": 80.1}.items())[::order])

    assert datasheet.worst(values, low=50) == ("ff_cold", 53.7)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_range_is_the_nearer_edge(order):
    values = dict(list({"tt": 49.5, "ss_hot": 46.0, "ff_cold": 53.5}.items())[::order])

    assert datasheet.worst(values, low=45, high=55) == ("ss_hot", 46.0)


# MODEL FIGURES
def test_model_figures_by_name(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model_bench: core alone at 5 amplitudes\nstartup_us = 812.5\n"
                    "rail_peak_v         =  1.2e+00 at=  4.7e-06\nphase_noise_100k_dbc = -146.2\n")

    assert datasheet.read_figures(path) == {"startup_us": 812.5, "phase_noise_100k_dbc": -146.2}


def test_garbled_model_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("startup_us = 812.5\nphase_noise_100k_dbc = -146,2\n")

    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_figures(path)


def test_missing_model_run_fails(tmp_path):
    (tmp_path / "model").mkdir()

    with pytest.raises(DatasheetError, match="no model run"):
        datasheet.model_figures(tmp_path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text("offset_hz,total_dbc_hz\n1e3,-100\n1e4,-120\n")

    with pytest.raises(DatasheetError, match="loop_dbc_hz missing"):
        datasheet.read_columns(path, ("offset_hz", "total_dbc_hz", "loop_dbc_hz"))


def test_netlist_words_by_bench():
    values = {("rd_small_signal", "tt"): (-241.0, "ohm", "schematic"),
              ("logic_bench", "tt"): (0.0, "failures", "configured")}
    _, analog, _ = datasheet.row_cells({"name": "rd_small_signal", "max": -125, "bench": "negres"}, values)
    _, logic, _ = datasheet.row_cells({"name": "logic_bench", "max": 0, "corners": ["tt"], "bench": "logic"}, values)
    assert analog == "extracted core and limiter"
    assert logic == "RTL"


def test_the_source_of_the_run_goes_into_the_first_line():
    text = datasheet.model_table({}, Path("build/signoff/xo"), "the CI run of a commit")
    first = text.splitlines()[0]
    assert first.endswith("from the run folder build/signoff/xo of the CI run of a commit.")
    plain = datasheet.model_table({}, Path("build/signoff/xo")).splitlines()[0]
    assert plain.endswith("from the run folder build/signoff/xo.")

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bleu_quartz import dip_bench

ROOT = Path(__file__).resolve().parent.parent
HEADER = " time v(vddh) v(xdut.vreg)"
END = 16.7

# Corners in us and V
VDDH = [(0.0, 0.0), (2.0, 0.0), (3.0, 3.3), (10.0, 3.3), (10.2, 1.5), (11.0, 1.5), (11.2, 3.3)]
POWER_UP = [(0.0, 0.0), (3.0, 0.0), (3.5, 1.45), (4.5, 1.2), (10.2, 1.2), (10.6, 0.1), (11.2, 0.1)]
RAIL = POWER_UP + [(12.0, 1.40), (13.0, 1.2)]

# Known answer of VDDH and RAIL
BACK = 11.0 + 0.2 * (0.99 * 3.3 - 1.5) / 1.8
SETTLES = 12.0 + (1.40 - 1.236) / 0.2


def write_data(path, vddh=VDDH, rail=RAIL, end=END, drop=None, step=5e-3, seed=11):
    """Piecewise-linear traces on an uneven grid that holds every corner, so crossings are exact."""
    rng = np.random.default_rng(seed)
    edges = np.unique([0.0, end] + [t for t, _ in vddh + rail if t < end])
    time = [edges[:1]]
    for start, stop in zip(edges, edges[1:]):
        steps = rng.uniform(0.5, 1.5, max(2, round((stop - start) / step)))
        piece = start + np.cumsum(steps) / steps.sum() * (stop - start)
        piece[-1] = stop
        time.append(piece)
    time = np.concatenate(time)

    columns = [time * 1e-6] + [np.interp(time, *np.transpose(corners)) for corners in (vddh, rail)]
    names = HEADER.split()
    if drop is not None:
        del columns[names.index(drop)], names[names.index(drop)]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .15e", delimiter=" ")
    return path


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def run_main(capsys, *arguments):
    code = dip_bench.main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def measure(capsys, run_dir, **data):
    write_data(run_dir / "dip.data", **data)
    code, out, err = run_main(capsys)
    assert code == 0, err
    return figures(out)


def test_known_answer(run_dir, capsys):
    write_data(run_dir / "dip.data")

    code, out, err = run_main(capsys)

    assert code == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == [
        "rail_before_v", "dip_peak_v", "recovery_us", "recovered", "vddh_back_us"]
    values = figures(out)
    assert values["rail_before_v"] == pytest.approx(1.2, abs=1e-9)
    assert values["dip_peak_v"] == pytest.approx(1.40, abs=1e-9)
    assert values["vddh_back_us"] == pytest.approx(BACK, abs=1e-6)
    assert values["recovery_us"] == pytest.approx(SETTLES - BACK, abs=1e-6)
    assert values["recovered"] == 1


def test_last_exit_from_below(run_dir, capsys):
    values = measure(capsys, run_dir, rail=RAIL + [(14.0, 1.10), (14.5, 1.2)])

    assert values["recovery_us"] == pytest.approx(14.0 + (1.164 - 1.10) / (1.2 - 1.10) * 0.5 - BACK, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.40, 1.30), (1.30, 1.40)])
def test_two_excursions_take_larger_peak_and_last_exit(run_dir, capsys, first, second):
    rail = POWER_UP + [(12.0, first), (13.0, 1.2), (14.0, second), (14.5, 1.2)]

    values = measure(capsys, run_dir, rail=rail)

    assert values["dip_peak_v"] == pytest.approx(1.40, abs=1e-9)
    assert values["recovery_us"] == pytest.approx(14.0 + (second - 1.236) / (second - 1.2) * 0.5 - BACK, abs=1e-6)


def test_rail_outside_at_end_has_not_recovered(run_dir, capsys):
    values = measure(capsys, run_dir, rail=POWER_UP + [(12.0, 1.40), (13.0, 1.30)])

    assert values["recovered"] == 0
    assert values["recovery_us"] == pytest.approx(END - BACK, abs=1e-6)


def test_rail_inside_band_after_back_recovers_at_once(run_dir, capsys):
    rail = [(0.0, 0.0), (3.0, 0.0), (4.0, 1.2), (10.5, 1.2), (11.0, 1.22), (12.0, 1.2)]

    values = measure(capsys, run_dir, rail=rail)

    assert values["recovery_us"] == 0.0
    assert values["recovered"] == 1


def expect_failure(capsys, message, *arguments):
    code, out, err = run_main(capsys, *arguments)
    assert code == 1
    assert err.startswith("dip_bench: error: ")
    assert message in err
    assert out == ""


def test_short_record_fails(run_dir, capsys):
    write_data(run_dir / "dip.data", end=15.0)
    expect_failure(capsys, "not past the 5 us window")


def test_no_dip_fails(run_dir, capsys):
    write_data(run_dir / "dip.data", vddh=VDDH[:4])
    expect_failure(capsys, "no dip")


def test_vddh_that_never_returns_fails(run_dir, capsys):
    write_data(run_dir / "dip.data", vddh=VDDH[:6])
    expect_failure(capsys, "never comes back")


def test_window_before_record_fails(run_dir, capsys):
    write_data(run_dir / "dip.data", vddh=[(0.0, 3.3), (0.3, 3.3), (0.5, 1.5), (1.0, 1.5), (1.2, 3.3)])
    expect_failure(capsys, "before the record starts", "--settled", "0.1e-6")


def test_missing_file_fails(run_dir, capsys):
    expect_failure(capsys, "cannot read")


def test_empty_file_fails(run_dir, capsys):
    (run_dir / "dip.data").write_text("")
    expect_failure(capsys, "empty")


def test_garbled_line_fails(run_dir, capsys):
    path = write_data(run_dir / "dip.data")
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    expect_failure(capsys, ":301: not a number")


def test_missing_column_fails(run_dir, capsys):
    write_data(run_dir / "dip.data", drop="v(xdut.vreg)")
    expect_failure(capsys, "v(xdut.vreg) missing")


def test_missing_run_folder_fails(run_dir, capsys, monkeypatch):
    write_data(run_dir / "dip.data")
    monkeypatch.delenv("SIGNOFF_DIR")
    expect_failure(capsys, "SIGNOFF_DIR is not set")


def test_runs_as_module(tmp_path):
    write_data(tmp_path / "dip.data")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))

    process = subprocess.run(
        [sys.executable, "-m", "bleu_quartz.dip_bench"],
        cwd=ROOT, env=environment, capture_output=True, text=True)

    assert process.returncode == 0, process.stderr
    assert figures(process.stdout)["recovery_us"] == pytest.approx(SETTLES - BACK, abs=1e-6)

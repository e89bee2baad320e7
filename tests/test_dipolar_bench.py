import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bleu_quartz import dipolar_bench
from bleu_quartz.dipolar import CRYSTAL

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 40e6
W = 2 * math.pi * FREQUENCY
VDD, VDDH = 1.2, 3.3
HEADER = " time v(xc) i(vmot) v(env) i(vvddh) i(vvdd)"
LEVELS = (0.5e-3, 1.0e-3, 1.4e-3, 1.6e-3, 2.0e-3)

# Known answer of the default circuit
IM_EQUILIBRIUM = 1.5e-3
PULL_PPM = 175.842
POWER = VDDH * (1.0e-3 + 0.5 * IM_EQUILIBRIUM) + VDD * 0.2e-3


def linear_circuit(level):
    return complex(-100.0 + 50e3 * level, -250.0 - 20e3 * level)


def staircase(levels, hold=0.5e-6, ramp=40e-9, idle=0.2e-6, per_period=64, seed=3):
    """Envelope breakpoints and an uneven time grid that holds each of them."""
    corners = [(0.0, 0.0), (idle, 0.0)]
    time = idle
    for level in levels:
        time += ramp
        corners.append((time, level))
        time += hold
        corners.append((time, level))

    rng = np.random.default_rng(seed)
    grid = [np.array([0.0])]
    for (start, _), (stop, _) in zip(corners, corners[1:]):
        count = max(2, int(round((stop - start) * FREQUENCY * per_period)))
        steps = rng.uniform(0.5, 1.5, count)
        grid.append(start + np.cumsum(steps) / steps.sum() * (stop - start))
    grid = np.concatenate(grid)
    grid[-1] = corners[-1][0]
    return np.array(corners), grid


def write_data(path, levels=LEVELS, circuit=linear_circuit, current_sign=1.0, drop=None, **timing):
    corners, time = staircase(levels, **timing)
    envelope = np.interp(time, corners[:, 0], corners[:, 1])
    phase = W * time + 0.3
    current = current_sign * envelope * np.cos(phase)
    z = np.array([circuit(level) for level in envelope])
    fundamental = np.real(z * envelope * np.exp(1j * phase))
    voltage = 0.9 + fundamental + 0.2 * np.abs(z) * envelope * np.cos(2 * phase)
    vddh_current = -(1.0e-3 + 0.5 * envelope) - 0.2e-3 * np.cos(2 * phase)
    vdd_current = -0.2e-3 - 0.1e-3 * np.sin(phase)

    # Upset the early part of every step, which the fit must leave out
    hold_starts = corners[2::2, 0]
    hold_stops = corners[3::2, 0]
    for start, stop in zip(hold_starts, hold_stops):
        early = (time >= start) & (time < start + 0.55 * (stop - start))
        voltage[early] += 0.5 * fundamental[early]
        vddh_current[early] -= 2e-3

    columns = [time, voltage, current, envelope, vddh_current, vdd_current]
    names = HEADER.split()
    if drop is not None:
        index = names.index(drop)
        del names[index], columns[index]
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter=" ")
    return path


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDH", str(VDDH))
    return tmp_path


def figures(text):
    result = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result[name] = float(value)
    return result


def run_main(capsys, *arguments):
    code = dipolar_bench.main(["--frequency", str(FREQUENCY), *arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def check_known_answer(values):
    assert set(values) == {"im_peak_ua", "pull_ppm", "power_mw", "rd_1ma_ohm", "f_osc_hz"}
    assert values["im_peak_ua"] == pytest.approx(IM_EQUILIBRIUM * 1e6, rel=1e-3)
    assert values["pull_ppm"] == pytest.approx(PULL_PPM, abs=0.05)
    assert values["power_mw"] == pytest.approx(POWER * 1e3, rel=1e-3)
    assert values["rd_1ma_ohm"] == pytest.approx(-50.0, rel=1e-3)
    assert values["f_osc_hz"] == pytest.approx(CRYSTAL.series_resonance * (1 + PULL_PPM * 1e-6), abs=3.0)


def test_rising_staircase_gives_known_equilibrium(run_dir, capsys):
    write_data(run_dir / "dipolar.data")

    code, out, err = run_main(capsys)

    assert code == 0, err
    check_known_answer(figures(out))
    steps = [line for line in out.splitlines() if line.startswith("step ")]
    assert len(steps) == len(LEVELS)
    assert steps[0].startswith("step 1: im 500.0 uA rd -75.0 ohm xd -260.0 ohm power ")


def test_falling_staircase_gives_same_answer(run_dir, capsys):
    write_data(run_dir / "dipolar.data", levels=LEVELS[::-1])

    code, out, err = run_main(capsys)

    assert code == 0, err
    check_known_answer(figures(out))
    assert out.splitlines()[0].startswith("step 1: im 2000.0 uA rd 0.0 ohm")


def test_runs_as_module(tmp_path):
    write_data(tmp_path / "dipolar.data")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD), SIGNOFF_VDDH=str(VDDH))

    process = subprocess.run(
        [sys.executable, "-m", "bleu_quartz.dipolar_bench", "--frequency", "40e6"],
        cwd=ROOT, env=environment, capture_output=True, text=True)

    assert process.returncode == 0, process.stderr
    check_known_answer(figures(process.stdout))


def expect_failure(capsys, message, *arguments):
    code, out, err = run_main(capsys, *arguments)
    assert code != 0
    assert message in err
    assert figures(out) == {}


def test_missing_file_fails(run_dir, capsys):
    expect_failure(capsys, "cannot read")


def test_empty_file_fails(run_dir, capsys):
    (run_dir / "dipolar.data").write_text("")
    expect_failure(capsys, "empty")


def test_garbled_line_fails(run_dir, capsys):
    path = write_data(run_dir / "dipolar.data")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    expect_failure(capsys, ":501: not a number")


def test_truncated_line_fails(run_dir, capsys):
    path = write_data(run_dir / "dipolar.data")
    lines = path.read_text().splitlines()
    lines[800] = " ".join(lines[800].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    expect_failure(capsys, "4 fields")


def test_missing_column_fails(run_dir, capsys):
    write_data(run_dir / "dipolar.data", drop="i(vvdd)")
    expect_failure(capsys, "i(vvdd) missing")


def test_short_step_fails(run_dir, capsys):
    write_data(run_dir / "dipolar.data", hold=50e-9)
    expect_failure(capsys, "too short for one period")


def test_sparse_samples_fail(run_dir, capsys):
    write_data(run_dir / "dipolar.data", per_period=4)
    expect_failure(capsys, "fewer than 8 a period")


def test_curve_that_never_reaches_minus_rm_fails(run_dir, capsys):
    write_data(run_dir / "dipolar.data", circuit=lambda level: complex(-100.0 + 10e3 * level, -250.0))
    expect_failure(capsys, "no equilibrium")


def test_reversed_current_has_no_start(run_dir, capsys):
    write_data(run_dir / "dipolar.data", current_sign=-1.0)
    expect_failure(capsys, "no start")


def test_wrong_probe_frequency_fails(run_dir, capsys):
    write_data(run_dir / "dipolar.data")
    code = dipolar_bench.main(["--frequency", "41e6"])
    captured = capsys.readouterr()
    assert code != 0
    assert "not at that frequency" in captured.err
    assert figures(captured.out) == {}


def test_missing_1ma_step_fails(run_dir, capsys):
    write_data(run_dir / "dipolar.data", levels=(0.5e-3, 1.4e-3, 1.6e-3, 2.0e-3))
    expect_failure(capsys, "no step at 1000 uA")


def test_repeated_level_fails(run_dir, capsys):
    write_data(run_dir / "dipolar.data", levels=(0.5e-3, 1.0e-3, 2.0e-3, 1.0e-3))
    expect_failure(capsys, "more than one step")


def test_missing_supply_fails(run_dir, capsys, monkeypatch):
    write_data(run_dir / "dipolar.data")
    monkeypatch.delenv("SIGNOFF_VDDH")
    expect_failure(capsys, "SIGNOFF_VDDH is not set")


def test_missing_run_folder_fails(run_dir, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    expect_failure(capsys, "SIGNOFF_DIR is not set")


def test_authority_only_reads_the_1ma_step_alone(run_dir, capsys):
    write_data(run_dir / "dipolar.data", levels=(1.0e-3,))

    code, out, err = run_main(capsys, "--authority-only")

    assert code == 0, err
    assert figures(out) == {"rd_1ma_ohm": pytest.approx(-50.0, rel=1e-3),
                            "xd_1ma_ohm": pytest.approx(-270.0, rel=1e-3)}


def test_authority_only_picks_1ma_among_other_steps(run_dir, capsys):
    write_data(run_dir / "dipolar.data", levels=(2.0e-3, 1.0e-3, 0.5e-3))

    code, out, err = run_main(capsys, "--authority-only")

    assert code == 0, err
    assert figures(out)["rd_1ma_ohm"] == pytest.approx(-50.0, rel=1e-3)


def test_authority_only_positive_rd_keeps_its_sign(run_dir, capsys):
    write_data(run_dir / "dipolar.data", levels=(1.0e-3,), circuit=lambda level: complex(3.0, -300.0))

    code, out, err = run_main(capsys, "--authority-only")

    assert code == 0, err
    assert figures(out)["rd_1ma_ohm"] == pytest.approx(3.0, abs=0.05)


def test_authority_only_without_1ma_step_fails(run_dir, capsys):
    write_data(run_dir / "dipolar.data", levels=(0.5e-3,))
    expect_failure(capsys, "no step at 1000 uA", "--authority-only")


def test_authority_only_garbled_line_fails(run_dir, capsys):
    path = write_data(run_dir / "dipolar.data", levels=(1.0e-3,))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    expect_failure(capsys, "dipolar.data", "--authority-only")

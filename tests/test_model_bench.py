import math
from pathlib import Path

import numpy as np
import pytest

from bleu_quartz import model_bench
from bleu_quartz.model_bench import ModelBenchError

CASES = Path(__file__).parent / "cases"

LIMITER = """.subckt xo_limiter in outp outn vreg vss
X12 bias1 gate1 vss rppd l=48u w=0.5u b=0
X13 gate2p bias2 vss rppd l=19.2u w=0.5u b=0
X2 bias2 gate2n vss rppd l=19.2u w=0.5u b=0
X7 gate1 stage1n tail1 vss sg13_lv_nmos w=5u l=0.5u
.ends
"""


def test_tap_between_puts_the_tone_on_the_gate_side():
    tapped = model_bench.tap_between(LIMITER, "xo_limiter", "bias1", "gate1", "tone_first")
    assert "X12 bias1 gate1_tone_first vss rppd" in tapped
    assert "Vtone_tone_first gate1 gate1_tone_first dc 0 sin(0 {tone} {tone_first})" in tapped
    # Terminals in the other order
    tapped = model_bench.tap_between(LIMITER, "xo_limiter", "bias2", "gate2p", "tone_second_p")
    assert "X13 gate2p_tone_second_p bias2 vss rppd" in tapped
    assert tapped.index("Vtone_tone_second_p") < tapped.index(".ends")


def test_tap_between_needs_exactly_one_resistor():
    with pytest.raises(ModelBenchError):
        model_bench.tap_between(LIMITER, "xo_limiter", "bias1", "gate2p", "tone_first")
    doubled = LIMITER.replace(".ends", "X99 gate1 bias1 vss rppd l=48u w=0.5u b=0\n.ends")
    with pytest.raises(ModelBenchError):
        model_bench.tap_between(doubled, "xo_limiter", "bias1", "gate1", "tone_first")
    with pytest.raises(ModelBenchError):
        model_bench.tap_between(LIMITER, "xo_core", "bias1", "gate1", "tone_first")


def test_printed_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("z11_re = 4.048e+01\nz11_im = -1.0548e+03\nnoise\n")
    assert model_bench.printed(log, ["z11_re", "z11_im"]) == {"z11_re": 40.48, "z11_im": -1054.8}
    with pytest.raises(ModelBenchError):
        model_bench.printed(log, ["z22_re"])
    log.write_text("z11_re = 4.048e+01\nz11_re = 4.1e+01\n")
    with pytest.raises(ModelBenchError):
        model_bench.printed(log, ["z11_re"])
    log.write_text("z11_re = nan\n")
    with pytest.raises(ModelBenchError):
        model_bench.printed(log, ["z11_re"])
    log.write_text("z11_re = 4,048\n")
    with pytest.raises(ModelBenchError):
        model_bench.printed(log, ["z11_re"])


def test_loading_two_port_keeps_each_parameter_in_its_place(tmp_path):
    log = tmp_path / "loading.log"
    values = {"11": (1, 2), "21": (3, 4), "12": (5, 6), "22": (7, 8)}
    log.write_text("".join(f"z{port}_re = {re}\nz{port}_im = {im}\n" for port, (re, im) in values.items()))
    network = model_bench.loading_two_port(log)
    assert (network.z11, network.z12, network.z21, network.z22) == (1 + 2j, 5 + 6j, 3 + 4j, 7 + 8j)


def test_read_sweep():
    sweep = model_bench.read_sweep(CASES / "noise_sweep.raw")
    assert list(sweep["frequency"]) == [1e3, 1e4, 1e5]
    assert list(sweep["onoise_spectrum"]) == [4e-8, 2e-8, 1e-8]


def test_read_sweep_of_a_cut_file_fails(tmp_path):
    text = (CASES / "noise_sweep.raw").read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(ModelBenchError):
        model_bench.read_sweep(cut)
    with pytest.raises(ModelBenchError):
        model_bench.read_sweep(tmp_path / "absent.raw")


def test_at_offset_interpolates_on_a_log_axis():
    offsets = np.array([1e4, 1e6])
    assert model_bench.at_offset(offsets, np.array([-140.0, -160.0]), 1e5) == pytest.approx(-150.0)
    with pytest.raises(ModelBenchError):
        model_bench.at_offset(offsets, np.array([-140.0, -160.0]), 1e7)

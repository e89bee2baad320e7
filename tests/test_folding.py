import math
from pathlib import Path

import numpy as np
import pytest

from bleu_quartz import folding, model
from bleu_quartz.folding import FoldingError

CARRIER = 40e6

LIMITER = """.subckt xo_core xtal vreg vss
XC1 xtal emit cap_cmim w=70.71u l=70.71u m=4
.ends xo_core
.subckt xo_limiter in outp outn vreg vss
XCIN gate1 in cap_cmim w=44.7u l=44.7u
XRIN bias1 gate1 vss rppd w=0.5u l=48u
XC2P gate2p stage1p cap_cmim w=36.5u l=36.5u
.ends xo_limiter
"""


# OFFSETS
def test_offsets_are_odd_multiples_of_the_grid():
    offsets = folding.joint_offsets(10, 100e3)

    assert [offsets[k] for k in (1, 2, 10)] == pytest.approx([500e3, 700e3, 2.3e6])
    assert folding.joint_offsets(2, 100e3, lowest=1) == pytest.approx({1: 100e3, 2: 300e3})
    with pytest.raises(FoldingError):
        folding.joint_offsets(2, 100e3, lowest=2)
    values = sorted(offsets.values())
    for first in values:
        for second in values:
            assert not any(math.isclose(first + second, third) for third in values)
            assert not any(math.isclose(abs(first - second), third) for third in values)


def test_tone_frequencies_on_either_side():
    offsets = {1: 100e3, 3: 500e3}

    assert folding.tone_frequencies(offsets) == pytest.approx({1: 40.1e6, 3: 120.5e6})
    assert folding.tone_frequencies(offsets, sideband=-1) == pytest.approx({1: 39.9e6, 3: 119.5e6})
    with pytest.raises(FoldingError, match="sideband"):
        folding.tone_frequencies(offsets, sideband=0)
    with pytest.raises(FoldingError, match="Nyquist"):
        folding.tone_frequencies({2: 25e6})


# NETLIST TAP
def test_chain_sits_between_the_input_and_its_capacitor():
    lines = folding.tap_input(LIMITER, 3).splitlines()

    assert "XCIN gate1 fold3 cap_cmim w=44.7u l=44.7u" in lines
    assert "XC2P gate2p stage1p cap_cmim w=36.5u l=36.5u" in lines
    assert "XC1 xtal emit cap_cmim w=70.71u l=70.71u m=4" in lines
    first = lines.index("Vfold0 fold0 in dc 0 ac 1")
    assert lines[first + 1] == "Vfold1 fold1 fold0 dc 0 sin(0 {tone1} {frequency1} 0 0 {phase1})"
    assert lines[first + 3] == "Vfold3 fold3 fold2 dc 0 sin(0 {tone3} {frequency3} 0 0 {phase3})"
    assert lines[first + 4] == ".ends xo_limiter"


def test_chain_follows_the_capacitor_in_either_order():
    flipped = LIMITER.replace("XCIN gate1 in", "XCIN in gate1")

    assert "XCIN fold2 gate1 cap_cmim w=44.7u l=44.7u" in folding.tap_input(flipped, 2).splitlines()


@pytest.mark.parametrize("netlist, cell, message", [
    (LIMITER, "xo_buffer", "found 0 times"),
    (LIMITER.replace("XCIN gate1 in", "XCIN gate1 inx"), "xo_limiter", "0 cap_cmim"),
    (LIMITER.replace("XRIN", "XCIN2 gate1 in cap_cmim w=1u l=1u\nXRIN"), "xo_limiter", "2 cap_cmim"),
    (LIMITER.replace(".ends xo_limiter", ""), "xo_limiter", "no .ends"),
])
def test_bad_tap_fails(netlist, cell, message):
    with pytest.raises(FoldingError, match=message):
        folding.tap_input(netlist, 3, cell)


def test_run_values_silence_every_other_tone():
    values = folding.run_values(428e-6, {2: (80.3e6, 1e-3)}, count=3)

    assert values["motional"] == 428e-6
    assert (values["tone1"], values["tone2"], values["tone3"]) == (0.0, 1e-3, 0.0)
    assert values["frequency2"] == 80.3e6
    assert (values["phase1"], values["phase2"], values["phase3"]) == pytest.approx((0.0, 240.0, 0.0))
    with pytest.raises(FoldingError, match="harmonic 4"):
        folding.run_values(428e-6, {4: (160.1e6, 1e-3)}, count=3)


# EDGES
def edge_runs(gains, offsets, amplitude=1e-3, count=400, drift=True):
    """Reference and tone edges with a settling drift shared by both runs."""
    period = 1.0 / CARRIER
    ideal = 4.2e-6 + 3e-11 + np.arange(count) * period
    settling = 2e-12 * np.exp(-(ideal - ideal[0]) / 3e-6) if drift else 0.0
    reference = ideal + settling + 1e-13 * np.cos(2 * math.pi * 7.3e6 * ideal)
    phase = sum(gain * amplitude * np.sin(2 * math.pi * offsets[k] * ideal + 0.4 * k) for k, gain in gains.items())
    return reference, reference - phase / (2 * math.pi * CARRIER)


def test_joint_fit_recovers_each_conversion():
    gains = {1: 10.88, 2: 5.94, 3: 10.56, 10: 3.75}
    offsets = {1: 100e3, 2: 300e3, 3: 500e3, 10: 1.9e6}
    reference, modulated = edge_runs(gains, offsets)

    fitted = folding.conversions(reference, modulated, {k: (offsets[k], 1e-3) for k in gains})

    for k, gain in gains.items():
        assert fitted[k][0] == pytest.approx(gain, rel=1e-3)
        assert fitted[k][1] < 0.01


def test_fit_scales_with_the_tone_amplitude():
    reference, modulated = edge_runs({1: 5.0}, {1: 100e3}, amplitude=2e-3)

    assert folding.conversions(reference, modulated, {1: (100e3, 2e-3)})[1][0] == pytest.approx(5.0, rel=1e-3)
    assert folding.conversions(reference, modulated, {1: (100e3, 1e-3)})[1][0] == pytest.approx(10.0, rel=1e-3)


def test_fit_against_the_wrong_run_fails():
    reference, modulated = edge_runs({1: 5.0}, {1: 100e3})

    with pytest.raises(FoldingError, match="against"):
        folding.conversions(reference, modulated[:-1], {1: (100e3, 1e-3)})
    with pytest.raises(FoldingError, match="quarter period"):
        folding.relative_edges(reference, modulated + 0.3 / CARRIER)
    with pytest.raises(FoldingError, match="missing or doubled"):
        folding.relative_edges(np.delete(reference, 50), np.delete(modulated, 50))


def test_pairing_takes_the_nearest_edge_across_a_window_end():
    reference, modulated = edge_runs({1: 5.0}, {1: 100e3})
    window = reference[10:-10]

    assert np.array_equal(folding.paired(window, modulated), modulated[10:-10])
    with pytest.raises(FoldingError, match="quarter period"):
        folding.paired(window, modulated[20:])


# NOISE
def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
               "onoise_n.xdut.xlimiter.xm1p.nsg13_lv_nmos", "onoise_r.xdut.xcore.xrb",
               "onoise_n.xdut.xldo.xm1.nsg13_hv_pmos", "onoise_n.xdut.xbuffer.xm1n.nsg13_lv_nmos",
               "onoise_r.xinputs.rreference"]


def noise_files(tmp_path, harmonics=(1, 2, 3), gains=(40.0, 20.0, 10.0)):
    gain_rows = [[k * CARRIER, gain, 0.5] for k, gain in zip(harmonics, gains)]
    write_raw(tmp_path / "gain.raw", ["frequency", "inject_to_output", "inject_to_base"], gain_rows)
    # limiter 400 nV, core 120 nV, regulator 30 nV, buffer 40 nV and board 90 nV at the output
    parts = [400e-9, 120e-9, 30e-9, 40e-9, 90e-9]
    total = math.sqrt(sum(part**2 for part in parts))
    write_raw(tmp_path / "noise.raw", NOISE_NAMES, [[k * CARRIER, 1.0, total, *parts] for k in harmonics])
    return tmp_path / "gain.raw", tmp_path / "noise.raw"


def test_noise_is_referred_to_the_injection_point(tmp_path):
    noise = folding.referred_noise(*noise_files(tmp_path))

    assert sorted(noise) == [1, 2, 3]
    assert noise[1]["limiter"] == pytest.approx(10e-9)
    assert noise[1]["to_base"] == 0.5
    assert noise[3]["limiter"] == pytest.approx(40e-9)
    assert noise[2]["core"] == pytest.approx(6e-9)
    assert noise[2]["regulator"] == pytest.approx(1.5e-9)
    assert noise[2]["buffer"] == pytest.approx(2e-9)
    assert noise[2]["rest"] == pytest.approx(4.5e-9)


def test_sweep_off_the_harmonics_fails(tmp_path):
    gain, noise = noise_files(tmp_path, harmonics=(1, 3, 4))
    with pytest.raises(FoldingError, match="1, 2, 3"):
        folding.referred_noise(gain, noise)


def test_missing_block_fails(tmp_path):
    gain, noise = noise_files(tmp_path)
    noise.write_text(noise.read_text().replace("xdut.xldo", "xdut.xother"))
    with pytest.raises(FoldingError, match="xdut.xldo"):
        folding.referred_noise(gain, noise)


def test_garbled_or_missing_noise_fails(tmp_path):
    gain, noise = noise_files(tmp_path)
    noise.write_text(noise.read_text()[:-40])
    with pytest.raises(FoldingError, match="not a complete|holds"):
        folding.referred_noise(gain, noise)
    with pytest.raises(FoldingError, match="cannot read"):
        folding.referred_noise(gain, tmp_path / "absent.raw")


def test_missing_gain_vector_fails(tmp_path):
    gain, noise = noise_files(tmp_path)
    gain.write_text(gain.read_text().replace("inject_to_base", "other"))
    with pytest.raises(FoldingError, match="inject_to_base"):
        folding.referred_noise(gain, noise)


def test_zero_gain_fails(tmp_path):
    gain, noise = noise_files(tmp_path, gains=(40.0, 0.0, 10.0))
    with pytest.raises(FoldingError, match="harmonic 2"):
        folding.referred_noise(gain, noise)


# SHARES
def test_carrier_term_matches_the_model():
    amplitude, density = 92e-3, 10e-9
    terms = folding.folded_terms({1: 1.0 / amplitude}, {1: density})

    assert folding.to_dbc(terms[1]) == pytest.approx(float(model.additive_dbc(density, amplitude)))
    one_side = folding.folded_terms({1: 1.0 / amplitude}, {1: density}, sidebands=1)
    assert folding.to_dbc(terms[1]) - folding.to_dbc(one_side[1]) == pytest.approx(10 * math.log10(2))


def test_terms_sum_in_power():
    terms = folding.folded_terms({1: 10.0, 2: 5.0}, {1: 1e-8, 2: 4e-8})

    assert terms == pytest.approx({1: 1e-14, 2: 4e-14})
    assert folding.to_dbc(sum(terms.values())) == pytest.approx(10 * math.log10(5e-14))


@pytest.mark.parametrize("conversions, densities, message", [
    ({1: 10.0, 2: 5.0}, {1: 1e-8}, "harmonic 2"),
    ({1: 10.0}, {1: 1e-8, 3: 1e-8}, "harmonic 3"),
    ({}, {}, "no band"),
    ({1: float("nan")}, {1: 1e-8}, "non-finite"),
    ({1: 10.0}, {1: -1e-8}, "negative"),
])
def test_bad_terms_fail(conversions, densities, message):
    with pytest.raises(FoldingError, match=message):
        folding.folded_terms(conversions, densities)


def test_zero_share_fails():
    with pytest.raises(FoldingError):
        folding.to_dbc(0.0)


def test_tail_follows_the_output_noise():
    noise = {k: {"gain": 40.0 / k, "limiter": 1e-8 * k} for k in (1, 2, 3, 4)}
    tail = folding.tail_terms({1: 8.0, 2: 4.0}, noise)

    # 2 rad/V per volt of output at k = 2, against 10 nV at the output in every band
    assert tail == pytest.approx({3: (2.0 * 4e-7) ** 2, 4: (2.0 * 4e-7) ** 2})
    with pytest.raises(FoldingError, match="harmonic 5"):
        folding.tail_terms({1: 8.0}, noise, last=5)


# COMMAND LINE
def test_check_harmonics():
    assert folding.harmonics_list("3,10") == [3, 10]
    assert folding.harmonics_list("") == []
    for text in ("3,3", "0", "11", "three"):
        with pytest.raises(FoldingError):
            folding.harmonics_list(text)


def test_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_MOTIONAL"):
        monkeypatch.delenv(name, raising=False)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n")

    assert folding.main([str(deck)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# WAVEFORMS
def test_edges_and_base_amplitude_from_a_run(tmp_path):
    time = np.arange(0.0, 14.2e-6 + 1e-13, 0.25e-9)
    clock = 0.6 + 0.6 * np.tanh(8.0 * np.sin(2 * math.pi * CARRIER * (time - 5e-9)))
    base = 0.9 + 92e-3 * np.cos(2 * math.pi * CARRIER * time + 0.3)
    table = np.column_stack((time, clock, base, np.full_like(time, 1.2)))
    np.savetxt(tmp_path / "folding.data", table, header="time v(clk_out) v(xtal) v(vdd)", comments="")

    edges, columns = folding.rising(tmp_path)

    assert edges[:3] == pytest.approx(5e-9 + np.arange(3) / CARRIER, abs=2e-12)
    assert folding.base_amplitude(columns) == pytest.approx(92e-3, rel=1e-3)
    (tmp_path / "folding.data").write_text("time v(clk_out) v(vdd)\n0 0 1.2\n1e-9 1 1.2\n")
    with pytest.raises(Exception, match="v\\(xtal\\)"):
        folding.rising(tmp_path)


# WHOLE MEASUREMENT
GAINS = {k: 12.0 - k for k in range(1, 11)}  # rad/V of each band


def fake_simulate(folder, name, text):
    """Writes what the deck would: edges moved by each tone at its known conversion."""
    import re

    folder = Path(folder) / Path(name).parent
    folder.mkdir(parents=True, exist_ok=True)
    values = {key: float(value) for key, value in re.findall(r"^\.param\s+(\w+)=(\S+)$", text, re.M)}
    time = np.linspace(0.0, 14.2e-6, 56801)
    phase = np.zeros_like(time)
    for k in range(1, 11):
        offset = values[f"frequency{k}"] - k * CARRIER
        phase += GAINS[k] * values[f"tone{k}"] * np.sin(2 * math.pi * abs(offset) * time + 0.2 * k)
    # A sine has no curvature at its crossings, so 0.25 ns samples place them within 0.1 ps
    clock = 0.6 + 0.6 * np.sin(2 * math.pi * CARRIER * (time - 5e-9) + phase)
    base = 0.9 + 92e-3 * np.cos(2 * math.pi * CARRIER * time)
    np.savetxt(folder / "folding.data", np.column_stack((time, clock, base, np.full_like(time, 1.2))),
               header="time v(clk_out) v(xtal) v(vdd)", comments="")
    harmonics = range(1, 21)
    write_raw(folder / "folding_gain.raw", ["frequency", "inject_to_output", "inject_to_base"],
              [[k * CARRIER, 20.0 / k, 0.01] for k in harmonics])
    parts = [200e-9, 60e-9, 2e-9, 4e-9, 1e-9]  # limiter, core, regulator, buffer and board at the output
    total = math.sqrt(sum(part**2 for part in parts))
    write_raw(folder / "folding_noise.raw", NOISE_NAMES, [[k * CARRIER, 1.0, total, *parts] for k in harmonics])
    return folder


def test_measurement_end_to_end(tmp_path, monkeypatch):
    monkeypatch.setattr(folding, "simulate", fake_simulate)
    deck = "title\n" + "".join(f".param {name}{k}=0\n" for name in ("tone", "frequency", "phase")
                                for k in range(1, 11)) + ".param motional=400u\n"

    figures = folding.measure("* tt\n", LIMITER, deck, tmp_path, tmp_path, 428e-6, 1e-3, [3], True, 1)

    for k, gain in GAINS.items():
        assert figures[f"k{k}_rad_per_v"] == pytest.approx(gain, rel=0.01)
        assert figures[f"k{k}_lower_rad_per_v"] == pytest.approx(gain, rel=0.01)
    assert figures["k3_single_change_pct"] == pytest.approx(0.0, abs=1.0)
    assert figures["base_mv"] == pytest.approx(92.0, rel=1e-3)
    assert figures["k2_limiter_nv"] == pytest.approx(20.0)
    # 200 nV at the output over a gain of 20 / k gives 10 k nV at the injection point
    terms = {k: (gain * 10e-9 * k) ** 2 for k, gain in GAINS.items()}
    assert figures["limiter_folded_ratio"] == pytest.approx(sum(terms.values()) / terms[1], rel=0.02)
    assert figures["limiter_carrier_dbc"] == pytest.approx(10 * math.log10(terms[1]), abs=0.1)
    assert figures["limiter_folded_dbc"] - figures["limiter_folded_one_sideband_dbc"] == pytest.approx(3.0103)
    assert figures["core_folded_dbc"] == pytest.approx(
        10 * math.log10(sum(terms[k] * 0.09 for k in range(2, 11))), abs=0.1)

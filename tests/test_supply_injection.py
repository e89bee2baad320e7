import math

import numpy as np
import pytest

from bleu_quartz import supply_injection as supply
from bleu_quartz.edges import EdgeError
from bleu_quartz.injection import InjectionError, share_dbc
from bleu_quartz.supply_injection import (BUFFER_SOURCES, SupplyError, analyse, conversions, density_for_share,
                                          falling_edges, paired_shift, plan, ps_per_mv, ripple_for_spur,
                                          series_density, spur_dbc, tap_buffer, worst)
from bleu_quartz.waveform import WaveformError

CARRIER = 40e6
PERIOD = 1 / CARRIER
VDD = 1.2

NETLIST = """.subckt xo_limiter in outp outn vreg vss
XR2P bias2 gate2p vss rppd w=0.5u l=38.4u
.ends xo_limiter

.subckt xo_buffer inp inn out vdd vss
XRFP phasen sensep vss rppd w=0.5u l=192u
XRFN phasep sensen vss rppd w=0.5u l=192u
.ends xo_buffer
"""


def grid(count=420, start=0.31e-6):
    return start + PERIOD * np.arange(count)


def delayed(edges, tones):
    """Edges moved by the phase of each tone (frequency, amplitude, K), a positive phase leading."""
    phase = sum(gain * amplitude * np.sin(2 * math.pi * frequency * edges) for frequency, amplitude, gain in tones)
    return edges - phase / (2 * math.pi * CARRIER)


# NETLIST TAP
def test_each_buffer_resistor_gets_its_own_tone():
    lines = tap_buffer(NETLIST).splitlines()

    assert "XRFP phasen sensep_tone vss rppd w=0.5u l=192u" in lines
    assert "XRFN phasep sensen_tone vss rppd w=0.5u l=192u" in lines
    assert "Vtone_xrfp sensep sensep_tone dc 0 ac 1 sin(0 {tone_xrfp} {frequency_xrfp})" in lines
    assert sum(line.startswith("Vtone") for line in lines) == 2
    assert lines.index(".ends xo_buffer") > lines.index("Vtone_xrfn sensen sensen_tone dc 0 ac 1 sin(0 {tone_xrfn} {frequency_xrfn})")
    assert "XR2P bias2 gate2p vss rppd w=0.5u l=38.4u" in lines


def test_tap_on_a_missing_resistor_fails():
    with pytest.raises(InjectionError, match="(?i)xrfn found 0 times"):
        tap_buffer(NETLIST.replace("XRFN phasep sensen", "XRFX phasep sensen"))


# EDGES
def test_falling_edges_are_found_apart_from_rising():
    time = np.arange(9.0)
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0])

    assert list(falling_edges(time, signal, 0.5)) == [1.5, 3.5, 5.5, 7.5]
    assert list(falling_edges(time, signal, 0.8)) == pytest.approx([1.2, 3.2, 5.2, 7.2])


@pytest.mark.parametrize("gains", [(0.26, -0.41), (-0.41, 0.26)])
def test_joint_tones_are_recovered_against_a_quiet_run(gains):
    rng = np.random.default_rng(5)
    # Settling and jitter common to both runs, which the pairing removes
    quiet = grid() + 40e-12 * np.exp(-grid() / 2e-6) + rng.normal(0.0, 3e-12, grid().size)
    modulated = delayed(quiet, [(100e3, 10e-3, gains[0]), (1e6, 10e-3, gains[1])])

    fitted = conversions(quiet, modulated, {"slow": (100e3, 10e-3), "fast": (1e6, 10e-3)})

    assert fitted["slow"][0].real == pytest.approx(gains[0], rel=1e-3)
    assert fitted["fast"][0].real == pytest.approx(gains[1], rel=1e-3)
    assert abs(fitted["slow"][0].imag) < 1e-3
    assert fitted["slow"][1] < 1e-3


def test_late_edges_give_a_negative_conversion():
    quiet = grid()
    late = quiet + 10e-12 * np.sin(2 * math.pi * 100e3 * quiet)

    (value, _), = conversions(quiet, late, {"slow": (100e3, 10e-3)}).values()

    assert value.real == pytest.approx(-2 * math.pi * CARRIER * 10e-12 / 10e-3, rel=1e-3)


def test_an_edge_inside_one_window_only_costs_nothing():
    quiet = grid()
    modulated = delayed(quiet, [(100e3, 10e-3, 0.5)])

    shifted = paired_shift(quiet[1:], np.concatenate(([quiet[0] - PERIOD], modulated)), CARRIER)

    assert shifted.size == quiet.size - 1
    assert shifted - shifted[0] == pytest.approx((modulated - quiet)[1:] + PERIOD * np.arange(quiet.size - 1)
                                                 - (modulated - quiet)[1], abs=1e-15)


def test_runs_that_do_not_pair_fail():
    quiet = grid()
    with pytest.raises(SupplyError, match="quarter period"):
        paired_shift(quiet, quiet + 0.3 * PERIOD, CARRIER)
    with pytest.raises(SupplyError, match="at least 16"):
        paired_shift(quiet[:10], quiet[:10], CARRIER)


def test_a_missing_edge_fails():
    quiet = np.delete(grid(), 200)
    with pytest.raises(EdgeError, match="missing or doubled"):
        conversions(quiet, quiet, {"slow": (100e3, 10e-3)})


def test_displacement_per_millivolt():
    # 1 ps at 40 MHz is 0.2513 mrad
    assert ps_per_mv(2 * math.pi * CARRIER * 1e-9) == pytest.approx(1.0, rel=1e-9)
    assert ps_per_mv(-0.5) == pytest.approx(1.989, abs=1e-3)


# LIMITS
def test_worst_is_the_largest_magnitude_in_either_order():
    assert worst({"rising": 0.23, "falling": -0.40}) == ("falling", -0.40)
    assert worst({"falling": -0.40, "rising": 0.23}) == ("falling", -0.40)
    assert worst({"rising": 0.41, "falling": 0.40}) == ("rising", 0.41)
    with pytest.raises(SupplyError):
        worst({})


def test_density_for_a_share():
    # 1.70 rad/V and -155 dBc/Hz allow 14.8 nV/rtHz
    assert density_for_share(1.70, -155.0) == pytest.approx(14.79e-9, rel=1e-3)
    assert density_for_share(-1.70, -155.0) == pytest.approx(14.79e-9, rel=1e-3)
    assert density_for_share(0.85, -155.0) == pytest.approx(29.58e-9, rel=1e-3)
    assert share_dbc(0.26, density_for_share(0.26, -151.0)) == pytest.approx(-151.0, abs=1e-9)
    with pytest.raises(SupplyError):
        density_for_share(0.0, -145.0)


def test_ripple_for_a_spur():
    # 10.3 ps at 10 mV is a -57.8 dBc spur, so -60 dBc allows 7.72 mV
    gain = 2 * math.pi * CARRIER * 10.3e-12 / 10e-3
    assert spur_dbc(gain, 10e-3) == pytest.approx(-57.76, abs=0.01)
    assert ripple_for_spur(gain, -60.0) == pytest.approx(7.725e-3, rel=1e-3)
    assert ripple_for_spur(-gain, -54.0) == pytest.approx(7.725e-3 * 10 ** 0.3, rel=1e-3)
    with pytest.raises(SupplyError):
        ripple_for_spur(0.0, -60.0)


# NOISE
def test_series_density_takes_out_the_gain():
    vectors = {"frequency": 1e5, "inoise_spectrum": 8e-8, "onoise_spectrum": 4e-8,
               "onoise_n.xdut.xbuffer.xrfp.nr1": 1.5e-8, "onoise_n.xdut.xbuffer.xrfn.nr1": 3e-8}

    assert series_density(vectors, "xrfp") == pytest.approx(3e-8)
    assert series_density(vectors, "xrfn") == pytest.approx(6e-8)


@pytest.mark.parametrize("drop", ["inoise_spectrum", "onoise_spectrum", "onoise_n.xdut.xbuffer.xrfp.nr1"])
def test_series_density_without_its_terms_fails(drop):
    vectors = {"inoise_spectrum": 8e-8, "onoise_spectrum": 4e-8, "onoise_n.xdut.xbuffer.xrfp.nr1": 1.5e-8}
    del vectors[drop]
    with pytest.raises((SupplyError, InjectionError)):
        series_density(vectors, "xrfp")


# WHOLE MEASUREMENT ON WRITTEN RUNS
def clock(edges_rising, edges_falling, vdd_wave, vref_wave, ramp=20e-12):
    """clk_out as ramps through vdd/2 at the given edges, with VDD and VREF sampled alongside."""
    rows = [(0.0, 0.0)]
    for time, low, high in sorted([(t, 0.0, VDD) for t in edges_rising] + [(t, VDD, 0.0) for t in edges_falling]):
        rows += [(time - ramp, low), (time + ramp, high)]
    rows.append((11.5e-6, rows[-1][1]))
    time = np.array([row[0] for row in rows])
    middle = (time[:-1] + time[1:]) / 2
    time = np.sort(np.concatenate((time, middle)))
    signal = np.interp(time, [row[0] for row in rows], [row[1] for row in rows])
    return time, signal, vdd_wave(time), vref_wave(time)


def write_run(folder, rising, falling, vdd_wave=lambda t: VDD + 0 * t, vref_wave=lambda t: 0.6 + 0 * t):
    folder.mkdir(parents=True)
    time, signal, vdd, vref = clock(rising, falling, vdd_wave, vref_wave)
    lines = ["time v(clk_out) v(vdd) v(vref)"]
    lines += [f"{a:.15e} {b:.15e} {c:.15e} {d:.15e}" for a, b, c, d in zip(time, signal, vdd, vref)]
    (folder / "edges.data").write_text("\n".join(lines) + "\n")
    return folder


def write_noise(path, resistor, own, gain):
    names = ["frequency", "inoise_spectrum", f"onoise_n.xdut.xbuffer.{resistor}.nr1", "onoise_spectrum"]
    values = [1e5, 2 * own, own * gain, 2 * own * gain]
    text = ["Title: * tt", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    text += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    text += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(text) + "\n")


VDD_GAINS = {("vdd_slow", "rising"): -0.22, ("vdd_fast", "rising"): -0.24,
             ("vdd_slow", "falling"): -0.40, ("vdd_fast", "falling"): -0.38}
BUFFER_GAINS = {"xrfp": 0.9, "xrfn": -0.3}
DENSITIES = {"xrfp": 29e-9, "xrfn": 41e-9}


@pytest.fixture
def written(tmp_path):
    runs = plan(10e-3, 5e-3, 10e-3)
    rising = grid(430, 0.3e-6)
    falling = rising + PERIOD / 2
    vdd_tones = lambda edge: [(supply.VDD_TONES[name], 10e-3, VDD_GAINS[(name, edge)]) for name in supply.VDD_TONES]
    vdd_wave = lambda t: VDD + 10e-3 * (np.sin(2 * math.pi * 100e3 * t) + np.sin(2 * math.pi * 1e6 * t))
    buffer_tones = [(frequency, 10e-3, BUFFER_GAINS[name]) for name, (_, frequency) in BUFFER_SOURCES.items()]

    bias_tones = buffer_tones + [(100e3, 5e-3, 1.7)]
    folders = {
        "quiet": write_run(tmp_path / "quiet", rising, falling),
        "vdd": write_run(tmp_path / "vdd", delayed(rising, vdd_tones("rising")),
                         delayed(falling, vdd_tones("falling")), vdd_wave=vdd_wave),
        "bias": write_run(tmp_path / "bias", delayed(rising, bias_tones), falling,
                          vref_wave=lambda t: 0.6 + 4e-3 * np.sin(2 * math.pi * 100e3 * t)),
    }
    for resistor, density in DENSITIES.items():
        write_noise(folders["quiet"] / f"noise_{resistor}.raw", resistor, density, 0.6)
    return folders, runs


def test_written_runs_give_the_known_figures(written):
    folders, runs = written

    figures = analyse(folders, runs, VDD / 2)

    assert figures["vdd_slow_rising_rad_per_v"] == pytest.approx(-0.22, rel=1e-3)
    assert figures["vdd_fast_falling_rad_per_v"] == pytest.approx(-0.38, rel=1e-3)
    assert figures["vdd_fast_rising_ps_per_mv"] == pytest.approx(ps_per_mv(0.24), rel=1e-3)
    assert figures["vdd_slow_worst_edge_is_rising"] == 0.0
    assert figures["vdd_slow_spur_ripple_mv"] == pytest.approx(2e-3 / 0.40 * 1e3, rel=1e-3)
    assert figures["vdd_density_145_nv"] == pytest.approx(density_for_share(0.40, -145.0) * 1e9, rel=1e-3)
    assert figures["reference_rad_per_v"] == pytest.approx(1.7, rel=1e-3)
    assert figures["reference_pin_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["reference_density_151_nv"] == pytest.approx(density_for_share(1.7, -151.0) * 1e9, rel=1e-3)
    for resistor, gain in BUFFER_GAINS.items():
        assert figures[f"{resistor}_rad_per_v"] == pytest.approx(gain, rel=1e-3)
        assert figures[f"{resistor}_nv"] == pytest.approx(DENSITIES[resistor] * 1e9, rel=1e-9)
        assert figures[f"{resistor}_dbc"] == pytest.approx(share_dbc(gain, DENSITIES[resistor]), abs=0.01)
    total = 10 * math.log10(sum(gain**2 * DENSITIES[name] ** 2 / 2 for name, gain in BUFFER_GAINS.items()))
    assert figures["buffer_bias_dbc"] == pytest.approx(total, abs=0.01)


def test_a_tone_missing_from_vdd_fails(written):
    folders, runs = written
    runs["vdd"]["vdd_fast"] = 20e-3

    with pytest.raises(SupplyError, match="VDD carries 10 mV at 1e\\+06 Hz, 20 mV was set"):
        analyse(folders, runs, VDD / 2)


def test_a_missing_noise_run_fails(written):
    folders, runs = written
    (folders["quiet"] / "noise_xrfn.raw").unlink()

    with pytest.raises(InjectionError, match="cannot read"):
        analyse(folders, runs, VDD / 2)


def test_a_garbled_edge_file_fails(written):
    folders, runs = written
    path = folders["bias"] / "edges.data"
    path.write_text(path.read_text().replace("v(vref)", "v(vreg)", 1))

    with pytest.raises(WaveformError, match="v\\(vref\\) missing"):
        analyse(folders, runs, VDD / 2)


@pytest.mark.parametrize("change, message", [
    (lambda runs: runs.pop("quiet"), "quiet run"),
    (lambda runs: runs["vdd"].update(xrfp=10e-3), "two runs"),
    (lambda runs: runs["vdd"].update(reference=5e-3), "share a frequency"),
    (lambda runs: runs["bias"].pop("xrfn"), "no run carries xrfn"),
    (lambda runs: runs["bias"].update(nokit=1e-3), "unknown one"),
])
def test_a_wrong_plan_fails(written, change, message):
    folders, runs = written
    change(runs)
    folders = {name: folder for name, folder in folders.items() if name in runs}

    with pytest.raises(SupplyError, match=message):
        analyse(folders, runs, VDD / 2)


def test_without_signoff_the_command_fails(monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_MOTIONAL", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n")

    assert supply.main([str(deck)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err

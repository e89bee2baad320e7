import math
from pathlib import Path

import numpy as np
import pytest

from bleu_quartz import regulator_noise as rn
from bleu_quartz.edges import EdgeError
from bleu_quartz.injection import InjectionError
from bleu_quartz.waveform import WaveformError

ROOT = Path(__file__).parent.parent
CORE = (ROOT / "circuits" / "xo_core.spice").read_text()

NETLIST = """.subckt xo_core xtal vreg vss
XRB vreg xtal vss rppd w=0.5u l=57.7u
XRREF vreg gref vss rppd w=1u l=52.7u
XRDET gbias gdet vss rppd w=0.5u l=48.1u
XRDN gdet vss vss rppd w=0.5u l=1250u
XRBIAS vreg gbias vss rppd w=0.5u l=20.8u
.ends xo_core
"""


def cell_lines(text):
    return [line for line in text.splitlines() if line.strip()]


# NETLIST TAPS
def test_two_tones_on_one_net_get_their_own_nets():
    text = rn.tap_tone(NETLIST, "xo_core", "xrdet", "gdet", "xrdet")
    text = rn.tap_tone(text, "xo_core", "xrdn", "gdet", "xrdn")
    lines = cell_lines(text)

    assert "XRDET gbias gdet_xrdet vss rppd w=0.5u l=48.1u" in lines
    assert "XRDN gdet_xrdn vss vss rppd w=0.5u l=1250u" in lines
    assert "Vtone_xrdet gdet gdet_xrdet dc 0 ac 0 sin(0 {tone_xrdet} {tone_frequency})" in lines
    assert "Vtone_xrdn gdet gdet_xrdn dc 0 ac 0 sin(0 {tone_xrdn} {tone_frequency})" in lines
    assert not any("gdet_tone" in line for line in lines)
    assert lines[-1] == ".ends xo_core"


def test_shared_tone_moves_both_reference_ends_and_raises_them():
    lines = cell_lines(rn.tap_shared(NETLIST, "xo_core", ("xrref", "xrbias"), "vreg", "vreg"))

    assert "XRREF vreg_vreg gref vss rppd w=1u l=52.7u" in lines
    assert "XRBIAS vreg_vreg gbias vss rppd w=0.5u l=20.8u" in lines
    assert "XRB vreg xtal vss rppd w=0.5u l=57.7u" in lines
    # Positive node first, so a positive tone lifts the resistors' ends above VREG
    assert "Vtone_vreg vreg_vreg vreg dc 0 ac 0 sin(0 {tone_vreg} {tone_frequency})" in lines


@pytest.mark.parametrize("resistors, node, message", [
    (("xrref", "xrmissing"), "vreg", "xrmissing found 0 times"),
    (("xrref", "xrdet"), "vreg", "xrdet does not end on vreg"),
])
def test_shared_tone_needs_every_resistor_on_the_net(resistors, node, message):
    with pytest.raises(rn.RegulatorNoiseError, match=message):
        rn.tap_shared(NETLIST, "xo_core", resistors, node, "vreg")


def test_tap_refuses_a_second_plain_tone():
    text = rn.tap(NETLIST, "xo_core", "xrdet", "gdet")
    with pytest.raises(rn.RegulatorNoiseError, match="gdet_tone already exists"):
        rn.tap_tone(text, "xo_core", "xrdn", "gdet", "xrdn")


def test_tap_of_unknown_resistor_raises():
    with pytest.raises(InjectionError, match="XRNONE found 0 times"):
        rn.tap_tone(NETLIST, "xo_core", "XRNONE", "gdet", "none")


def test_core_schematic_takes_every_source_once():
    text = rn.tapped_netlist(CORE)
    sources = [line.split()[0] for line in text.splitlines() if line.startswith("Vtone")]

    assert sorted(sources) == sorted(f"Vtone_{name}" for name in rn.SOURCES)
    assert "_tone " not in text
    assert any(line.startswith("XRF gref gsink_xrf ") for line in text.splitlines())
    assert any(line.startswith("XRREF vreg_vreg gref_xrref ") for line in text.splitlines())
    assert any(line.startswith("XRBIAS vreg_vreg gbias_xrbias ") for line in text.splitlines())
    assert any(line.startswith("XRB vreg xtal ") for line in text.splitlines())


# RUN PLAN
def test_every_source_runs_alone_at_the_offset():
    plan = rn.run_plan(linearity=False)

    assert list(plan) == ["reference", *rn.SOURCES]
    assert plan["reference"] == (None, 0.0)
    for name in rn.SOURCES:
        values = rn.tone_values(428e-6, *plan[name])
        assert values["tone_frequency"] == 100e3
        assert values[f"tone_{name}"] == rn.SOURCES[name][2] > 0.0
        assert all(value == 0.0 for key, value in values.items() if key.startswith("tone_") and key[5:] != name
                   and key != "tone_frequency")
    assert all(value == 0.0 for key, value in rn.tone_values(428e-6, None, 0.0).items() if key.startswith("tone_x"))


def test_linearity_runs_double_the_amplitude():
    plan = rn.run_plan(linearity=True)

    assert plan["xrf_double"] == ("xrf", 2.0 * rn.SOURCES["xrf"][2])
    assert plan["xrdet_double"] == ("xrdet", 2.0 * rn.SOURCES["xrdet"][2])
    assert len(plan) == len(rn.SOURCES) + 3


def test_unknown_source_raises():
    with pytest.raises(rn.RegulatorNoiseError, match="no tone source xrnone"):
        rn.tone_values(428e-6, "xrnone", 1e-3)


def test_deck_sets_every_parameter_once():
    deck = (ROOT / "benches" / "regulator_injection.sp").read_text()
    body = rn.with_parameters(deck, rn.tone_values(428e-6, "xrdet", 25e-6))

    assert ".param tone_xrdet=2.5e-05" in body
    assert ".param tone_frequency=100000" in body
    for name in rn.SOURCES:
        assert f"noise v(xdut.xcore.gsink) v.xdut.xcore.vtone_{name} lin 1 100k 100k 1" in deck


# EDGE FITS
def edge_train(count, carrier, start, delay):
    edges = start + np.arange(count) / carrier
    for _ in range(3):
        edges = start + np.arange(count) / carrier + delay(edges)
    return edges


def test_fit_against_reference_takes_out_its_settling():
    carrier = 40e6
    truth = complex(1.5, -0.4)
    w = 2 * math.pi * 100e3

    def settling(time):
        return 200e-12 * np.exp(-(time - 4e-6) / 3e-6)

    def phase(time):
        # Phase Re{K (-jA) exp(jwt)}; a phase lag is a late edge
        return np.real(truth * complex(0, -1e-3) * np.exp(1j * w * time))

    reference = edge_train(400, carrier, 4.2e-6, settling)
    modulated = edge_train(400, carrier, 4.2e-6, lambda time: settling(time) - phase(time) / (2 * math.pi * carrier))
    value, error = rn.conversion_against(reference, modulated, carrier, 100e3, 1e-3)

    assert abs(value - truth) < 0.01 * abs(truth)
    assert error < 0.01


def test_late_edges_read_as_a_phase_lag():
    carrier = 40e6
    reference = 4.2e-6 + np.arange(400) / carrier
    modulated = reference + 1e-12 * np.sin(2 * math.pi * 100e3 * reference)
    value, _ = rn.conversion_against(reference, modulated, carrier, 100e3, 1e-3)

    assert value.real == pytest.approx(-2 * math.pi * carrier * 1e-12 / 1e-3, rel=1e-3)
    assert abs(value.imag) < 1e-3 * abs(value.real)


def test_edges_that_do_not_pair_raise():
    carrier = 40e6
    reference = 4.2e-6 + np.arange(400) / carrier
    with pytest.raises(rn.RegulatorNoiseError, match="quarter period"):
        rn.conversion_against(reference, reference + 0.4 / carrier, carrier, 100e3, 1e-3)


def test_missing_reference_edge_raises():
    carrier = 40e6
    reference = 4.2e-6 + np.arange(400) / carrier
    with pytest.raises(rn.RegulatorNoiseError, match="missing or doubled"):
        rn.conversion_against(np.delete(reference, 200), reference, carrier, 100e3, 1e-3)


def test_too_short_a_record_raises():
    carrier = 40e6
    reference = 4.2e-6 + np.arange(40) / carrier
    with pytest.raises(EdgeError, match="periods of tone"):
        rn.conversion_against(reference, reference, carrier, 100e3, 1e-3)


def test_zero_amplitude_raises():
    carrier = 40e6
    reference = 4.2e-6 + np.arange(400) / carrier
    with pytest.raises(EdgeError, match="positive frequency and amplitude"):
        rn.conversion_against(reference, reference, carrier, 100e3, 0.0)


# WAVEFORM FITS
def test_sine_response_on_uneven_steps():
    generator = np.random.default_rng(3)
    time = np.sort(np.concatenate(([4.2e-6, 14.2e-6], generator.uniform(4.2e-6, 14.2e-6, 6000))))
    truth = complex(0.8, -0.3)
    signal = 0.3 + 1e-3 * (time - 9e-6) / 1e-5
    signal = signal + np.real(truth * complex(0, -2e-3) * np.exp(2j * math.pi * 100e3 * time))

    assert abs(rn.sine_response(time, signal, 100e3, 2e-3) - truth) < 1e-3 * abs(truth)


def test_sine_response_of_a_plain_sine_is_real_and_positive():
    time = np.linspace(0, 10e-6, 5001)
    value = rn.sine_response(time, 0.5 * 2e-3 * np.sin(2 * math.pi * 100e3 * time), 100e3, 2e-3)

    assert value == pytest.approx(0.5, abs=1e-6)


def test_sine_response_needs_matching_records():
    with pytest.raises(rn.RegulatorNoiseError, match="matching records"):
        rn.sine_response(np.linspace(0, 10e-6, 100), np.zeros(99), 100e3, 1e-3)


# NOISE FILES
def write_spectrum(path, rows, names=("frequency", "inoise_spectrum", "onoise_n.xdut.xcore.xrf.nr1",
                                      "onoise_n.xdut.xcore.xq1.nnpn13g2", "onoise_spectrum")):
    lines = ["Title: * tt", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_own_density_divides_by_the_source_gain(tmp_path):
    # Gain 0.5, and XRF gives 20 nV at the output
    path = write_spectrum(tmp_path / "noise.raw", [(100e3, 80e-9, 20e-9, 30e-9, 40e-9)])

    assert rn.own_density(path, ("xrf",)) == pytest.approx(40e-9)


def test_own_density_needs_the_offset_point(tmp_path):
    path = write_spectrum(tmp_path / "noise.raw", [(300e3, 80e-9, 20e-9, 30e-9, 40e-9)])
    with pytest.raises(rn.RegulatorNoiseError, match="no point at 100000 Hz"):
        rn.own_density(path, ("xrf",))


def test_own_density_needs_the_resistor(tmp_path):
    path = write_spectrum(tmp_path / "noise.raw", [(100e3, 80e-9, 20e-9, 30e-9, 40e-9)])
    with pytest.raises(InjectionError, match="no noise density found under xdut.xcore.xrdn"):
        rn.own_density(path, ("xrdn",))


def test_spectrum_without_input_referred_noise_raises(tmp_path):
    path = write_spectrum(tmp_path / "noise.raw", [(100e3, 20e-9, 40e-9)],
                          names=("frequency", "onoise_n.xdut.xcore.xrf.nr1", "onoise_spectrum"))
    with pytest.raises(rn.RegulatorNoiseError, match="no inoise_spectrum"):
        rn.own_density(path, ("xrf",))


def test_zero_input_referred_noise_raises(tmp_path):
    path = write_spectrum(tmp_path / "noise.raw", [(100e3, 0.0, 20e-9, 30e-9, 40e-9)])
    with pytest.raises(rn.RegulatorNoiseError, match="no input-referred noise"):
        rn.own_density(path, ("xrf",))


def test_garbled_spectrum_raises(tmp_path):
    path = write_spectrum(tmp_path / "noise.raw", [(100e3, 80e-9, 20e-9, 30e-9, 40e-9)])
    path.write_text(path.read_text().rsplit("\n", 3)[0])
    with pytest.raises(InjectionError, match="not a complete|holds"):
        rn.own_density(path, ("xrf",))


def test_non_finite_spectrum_raises(tmp_path):
    path = write_spectrum(tmp_path / "noise.raw", [(100e3, 80e-9, 20e-9, 30e-9, 40e-9)])
    path.write_text(path.read_text().replace("2.000000000000000e-08", "nan"))
    with pytest.raises(InjectionError, match="non-finite"):
        rn.own_density(path, ("xrf",))


def test_plot_other_than_a_spectrum_raises(tmp_path):
    path = write_spectrum(tmp_path / "noise.raw", [(100e3, 80e-9, 20e-9, 30e-9, 40e-9)])
    path.write_text(path.read_text().replace("Noise Spectral Density Curves", "constants"))
    with pytest.raises(rn.RegulatorNoiseError, match="not a noise spectrum"):
        rn.spectrum_point(path)


def test_flicker_needs_its_term(tmp_path):
    path = write_spectrum(tmp_path / "noise.raw", [(100e3, 80e-9, 20e-9, 30e-9, 40e-9)])
    with pytest.raises(rn.RegulatorNoiseError, match="no 1/f term under xrf"):
        rn.flicker_density(path, "xrf")


def test_flicker_reads_the_full_term_name(tmp_path):
    names = ("frequency", "inoise_spectrum", "onoise_n.xdut.xcore.xrref.nr1",
             "onoise_n.xdut.xcore.xrref.nr1_body 1/f noise", "onoise_n.xdut.xcore.xrref.nr1_body thermal noise",
             "onoise_spectrum")
    path = write_spectrum(tmp_path / "noise.raw", [(100e3, 20e-9, 5e-9, 3e-9, 4e-9, 10e-9)], names)

    assert rn.flicker_density(path, "xrref") == pytest.approx(6e-9)


def test_operating_value_takes_either_name_and_needs_one():
    assert rn.operating_value({"v(gsink)": 0.42}, "gsink") == 0.42
    assert rn.operating_value({"sink_current": 1e-3}, "sink_current") == 1e-3
    with pytest.raises(rn.RegulatorNoiseError, match="holds no gref"):
        rn.operating_value({"v(gsink)": 0.42}, "gref")


# LINEARITY
@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_linearity_fails_on_a_factor_of_two_either_way(ratio):
    with pytest.raises(rn.RegulatorNoiseError, match="XRDET at twice the amplitude"):
        rn.check_linearity({"xrdet_double_ratio": ratio, "xrdet_double_ratio_error": 0.05})


def test_linearity_passes_inside_tolerance_and_without_runs():
    rn.check_linearity({"xrf_double_ratio": 1.09, "xrf_double_ratio_error": 0.0})
    rn.check_linearity({"xrf_double_ratio": 0.8, "xrf_double_ratio_error": 0.05})
    rn.check_linearity({})


# MAIN
def test_main_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_MOTIONAL"):
        monkeypatch.delenv(name, raising=False)
    assert rn.main(["benches/regulator_injection.sp"]) == 1
    assert "not set" in capsys.readouterr().err


def test_main_on_missing_runs_fails(monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "unused"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_MOTIONAL", "428e-6")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")

    assert rn.main(["benches/regulator_injection.sp", "--reuse", "--linearity", "tt"]) == 1
    output = capsys.readouterr()
    assert "cannot read" in output.err
    assert output.out == ""


# WHOLE MEASUREMENT ON MADE-UP RUNS
# One conversion is negative so that a swapped sign shows in the real part
CONVERSIONS = {"vreg": 3.4, "xrf": 2.0, "xrdet": -23.0, "xrref": 0.5, "xrbias": 0.4, "xrdn": 0.9}
GATE_GAIN = {"vreg": 0.33, "xrf": 0.68, "xrdet": 12.7, "xrref": 0.3, "xrbias": 0.37, "xrdn": 0.5}
DENSITY = {"vreg": 74e-9, "xrf": 57e-9, "xrdet": 20e-9, "xrref": 15.6e-9, "xrbias": 14.2e-9, "xrdn": 103e-9}
DOUBLE = {"xrf": 0.95, "xrdet": 0.8}  # conversion at twice the amplitude against the first
SOURCE_GAIN = 0.5


def write_run(folder, conversion=0.0, amplitude=0.0, gate_gain=0.0):
    folder.mkdir()
    time = np.arange(0.0, 14.2e-6 + 1e-13, 0.25e-9)
    tone = amplitude * np.sin(2 * math.pi * 100e3 * time)
    # A phase added to the sine's argument moves its edges early, which the fit reads as that phase
    clock = 0.6 + 0.6 * np.sin(2 * math.pi * 40e6 * time + conversion * tone)
    columns = {"time": time, "v(clk_out)": clock, "v(vdd)": np.full_like(time, 1.2),
               "v(xdut.xcore.gsink)": 0.25 + gate_gain * tone + 1e-3 * np.exp(-time / 3e-6),
               "v(xdut.vreg)": np.full_like(time, 1.2),
               rn.SINK_CURRENT: np.where(time < 2e-6, 1.1e-3, 73e-6), "v(xdut.xcore.gref)": np.full_like(time, 0.45),
               "v(xdut.xcore.gbias)": np.full_like(time, 0.8), "v(xdut.xcore.gdet)": np.full_like(time, 0.77)}
    rows = np.column_stack([columns[name] for name in rn.COLUMNS])
    np.savetxt(folder / "edges.data", rows, header=" ".join(rn.COLUMNS), comments="", fmt="%.12e")
    return folder


def write_noise(reference):
    for name, (resistors, _, _) in rn.SOURCES.items():
        device = f"onoise_n.xdut.xcore.{resistors[0]}.nr1"
        names = ("frequency", "inoise_spectrum", device, device + "_body 1/f noise", device + "_body thermal noise",
                 "onoise_spectrum")
        total = DENSITY[name] * SOURCE_GAIN
        write_spectrum(reference / f"noise_{name}.raw",
                       [(100e3, 1e-8 / SOURCE_GAIN, total, 0.1 * total, 0.99 * total, 1e-8)], names)
    write_spectrum(reference / "noise_rail.raw", [(100e3, 1e-8, DENSITY["vreg"], 90e-9)],
                   ("frequency", "inoise_spectrum", "onoise_n.xdut.xldo.xm1.nsg13_lv_nmos", "onoise_spectrum"))
    write_spectrum(reference / "operating_point.raw", [(0.425, 1166e-6, 0.5, 0.8, 0.77, 1.2)],
                   ("gsink", "sink_current", "gref", "gbias", "gdet", "vreg"))


@pytest.fixture(scope="module")
def made_up_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    plan = rn.run_plan(linearity=True)
    folders = {"reference": write_run(folder / "reference")}
    write_noise(folders["reference"])
    for name, (source, amplitude) in plan.items():
        if source is None:
            continue
        conversion = CONVERSIONS[source] * (DOUBLE[source] if name.endswith("_double") else 1.0)
        folders[name] = write_run(folder / name, conversion, amplitude, GATE_GAIN[source])
    return folders, plan


def test_measure_gives_each_share_and_their_sum(made_up_runs):
    folders, plan = made_up_runs
    figures = rn.measure(folders, plan)

    shares = []
    for name in rn.SOURCES:
        amplitude = rn.SOURCES[name][2]
        assert figures[f"{name}_rad_per_v"] == pytest.approx(CONVERSIONS[name], rel=0.01)
        assert abs(figures[f"{name}_quadrature_rad_per_v"]) < 0.01 * abs(CONVERSIONS[name])
        assert figures[f"{name}_nv"] == pytest.approx(DENSITY[name] * 1e9, rel=1e-6)
        assert figures[f"{name}_tone_mv"] == pytest.approx(amplitude * 1e3)
        assert figures[f"{name}_gate_mv"] == pytest.approx(GATE_GAIN[name] * amplitude * 1e3, rel=0.01)
        share = 10 * math.log10(CONVERSIONS[name]**2 * DENSITY[name]**2 / 2)
        assert figures[f"{name}_dbc"] == pytest.approx(share, abs=0.1)
        shares.append(share)
    assert figures["regulator_dbc"] == pytest.approx(10 * math.log10(sum(10 ** (s / 10) for s in shares)), abs=0.1)
    assert figures["xrdet_flicker_nv"] == pytest.approx(0.1 * DENSITY["xrdet"] * 1e9)
    assert figures["vreg_total_nv"] == pytest.approx(90.0)


def test_measure_reads_linearity_and_sink_bias(made_up_runs):
    folders, plan = made_up_runs
    figures = rn.measure(folders, plan)

    for name, ratio in DOUBLE.items():
        assert figures[f"{name}_double_ratio"] == pytest.approx(ratio, rel=0.01)
        assert figures[f"{name}_double_tone_mv"] == pytest.approx(2e3 * rn.SOURCES[name][2])
        assert figures[f"{name}_double_ratio_error"] < 0.01
    with pytest.raises(rn.RegulatorNoiseError, match="XRDET at twice the amplitude converts 0.800 times"):
        rn.check_linearity(figures)
    assert figures["gsink_start_v"] == pytest.approx(0.425)
    assert figures["gsink_settled_v"] == pytest.approx(0.25, abs=1e-4)
    assert figures["sink_start_ua"] == pytest.approx(1166.0)
    assert figures["sink_settled_ua"] == pytest.approx(73.0)


def test_measure_without_a_planned_run_raises(made_up_runs):
    folders, plan = made_up_runs
    folders = {name: folder for name, folder in folders.items() if name != "xrdn"}
    with pytest.raises(rn.RegulatorNoiseError, match="no run for xrdn"):
        rn.measure(folders, plan)


def test_measure_of_an_empty_folder_raises(tmp_path):
    plan = rn.run_plan(linearity=False)
    with pytest.raises(WaveformError, match="cannot read"):
        rn.measure({name: tmp_path / name for name in plan}, plan)


def test_measure_without_a_noise_run_raises(made_up_runs, tmp_path):
    folders, plan = made_up_runs
    reference = tmp_path / "reference"
    reference.mkdir()
    for path in Path(folders["reference"]).iterdir():
        if path.name != "noise_xrref.raw":
            (reference / path.name).write_bytes(path.read_bytes())
    with pytest.raises(InjectionError, match="noise_xrref.raw"):
        rn.measure(dict(folders, reference=reference), plan)


def test_measure_of_a_garbled_run_raises(made_up_runs, tmp_path):
    folders, plan = made_up_runs
    garbled = tmp_path / "xrf"
    garbled.mkdir()
    lines = (Path(folders["xrf"]) / "edges.data").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (garbled / "edges.data").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="not a number"):
        rn.measure(dict(folders, xrf=garbled), plan)

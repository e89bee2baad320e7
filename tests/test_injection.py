import math
from pathlib import Path

import pytest

from bleu_quartz.injection import (InjectionError, carrier_share_dbc, device_noise, power_sum_dbc, read_point,
                                   resolve_includes, share_dbc, tap, with_parameters)

CASES = Path(__file__).parent / "cases"

NETLIST = """.subckt xo_core xtal vreg vss
XRB vreg xtal vss rppd w=0.5u l=40u
.ends xo_core

.subckt xo_limiter in outp outn vreg vss
XCIN in gate1 cap_cmim w=25.8u l=25.8u
XRIN bias1 gate1 vss rppd w=0.5u l=96u
XR2P bias2 gate2p vss rppd w=0.5u l=38.4u
XR2N bias2 gate2n vss rppd w=0.5u l=38.4u
.ends xo_limiter
"""


# NETLIST TAP
def test_tone_goes_between_resistor_and_gate():
    lines = tap(NETLIST, "xo_limiter", "XR2P", "gate2p").splitlines()

    assert "XR2P bias2 gate2p_tone vss rppd w=0.5u l=38.4u" in lines
    assert "XR2N bias2 gate2n vss rppd w=0.5u l=38.4u" in lines
    source = lines.index("Vtone gate2p gate2p_tone dc 0 sin(0 {tone} {tone_frequency})")
    assert lines[source + 1] == ".ends xo_limiter"
    assert "XRB vreg xtal vss rppd w=0.5u l=40u" in lines


def test_tap_stays_inside_its_cell():
    with pytest.raises(InjectionError, match="XRB found 0 times in xo_limiter"):
        tap(NETLIST, "xo_limiter", "XRB", "xtal")


@pytest.mark.parametrize("cell, resistor, node, message", [
    ("xo_buffer", "XRIN", "gate1", "found 0 times in the netlist"),
    ("xo_limiter", "XRIN", "gate2p", "does not end on gate2p"),
    ("xo_limiter", "XRIN", "vss", "does not end on vss"),
])
def test_bad_tap_fails(cell, resistor, node, message):
    with pytest.raises(InjectionError, match=message):
        tap(NETLIST, cell, resistor, node)


# DECK
def test_includes_are_inlined_and_title_dropped(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "part.inc").write_text("Rpart a b 1k\n")
    body = resolve_includes("title line\n.include benches/part.inc\n.param tone=0\n", tmp_path)

    assert body.splitlines() == ["Rpart a b 1k", "", ".param tone=0"]


def test_included_cells_give_way_to_the_netlist(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "top.spice").write_text(".subckt xo_top a b\n.ends xo_top\n")
    (tmp_path / "circuits" / "pins.inc").write_text(".subckt crystal_pins a b\n.ends crystal_pins\n")
    deck = "title\n.include circuits/top.spice\n.include circuits/pins.inc\n"

    body = resolve_includes(deck, tmp_path, ".SUBCKT XO_TOP a b\n.ends\n")

    assert "xo_top" not in body
    assert ".subckt crystal_pins a b" in body.splitlines()
    assert "xo_top" in resolve_includes(deck, tmp_path)


def test_missing_include_fails(tmp_path):
    with pytest.raises(InjectionError, match="missing"):
        resolve_includes("title\n.include benches/absent.inc\n", tmp_path)


def test_parameters_are_set_once():
    body = with_parameters(".param motional=400u\n.param tone=0\n", {"motional": 557e-6, "tone": 1e-3})

    assert body.splitlines() == [".param motional=0.000557", ".param tone=0.001"]
    with pytest.raises(InjectionError, match="tone_frequency 0 times"):
        with_parameters(body, {"tone_frequency": 1e5})


# NOISE FILES
def test_point_file_is_read_by_name():
    vectors = read_point(CASES / "noise_point.raw")

    assert vectors["frequency"] == 1e5
    assert vectors["onoise_n.xdut.xlimiter.xr2p.nr1"] == 4e-9


def test_device_noise_skips_sub_terms_and_other_paths():
    vectors = read_point(CASES / "noise_point.raw")

    assert device_noise(vectors, "xdut.xlimiter.xr2p") == pytest.approx(4e-9)
    assert device_noise(vectors, "xdut.xlimiter") == pytest.approx(math.sqrt(3**2 + 4**2 + 12**2) * 1e-9)
    with pytest.raises(InjectionError, match="no noise density"):
        device_noise(vectors, "xdut.xlimiter.xr2n")


def test_missing_point_file_fails(tmp_path):
    with pytest.raises(InjectionError, match="cannot read"):
        read_point(tmp_path / "absent.raw")


@pytest.mark.parametrize("cut, message", [
    (lambda text: text.replace("Values:", "Value:"), "not a complete"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "7 of 8 values"),
    (lambda text: text.replace("3.000000000000000e-09", "nan"), "non-finite"),
    (lambda text: text.replace("No. Points: 1", "No. Points: 2"), "2 points"),
])
def test_garbled_point_file_fails(tmp_path, cut, message):
    path = tmp_path / "garbled.raw"
    path.write_text(cut((CASES / "noise_point.raw").read_text()))
    with pytest.raises(InjectionError, match=message):
        read_point(path)


# SHARES
def test_share_from_conversion_and_density():
    # 1.31 rad/V on 40.7 nV/rtHz: (5.332e-8)^2 / 2 = 1.4213e-15
    assert share_dbc(1.31, 40.7e-9) == pytest.approx(-148.473, abs=0.01)
    assert share_dbc(-1.31, 40.7e-9) == pytest.approx(-148.473, abs=0.01)
    assert share_dbc(0.67, 28.5e-9) == pytest.approx(-157.40, abs=0.01)


def test_share_near_the_carrier():
    # (8.5 nV)^2 / (0.1 V)^2 = 7.225e-15
    assert carrier_share_dbc(8.5e-9, 0.1) == pytest.approx(-141.41, abs=0.01)
    assert carrier_share_dbc(8.5e-9, 0.2) == pytest.approx(-147.43, abs=0.01)


def test_shares_add_as_power():
    assert power_sum_dbc([-150.0, -150.0]) == pytest.approx(-146.99, abs=0.01)
    assert power_sum_dbc([-140.0, -160.0]) == pytest.approx(-139.96, abs=0.01)
    assert power_sum_dbc([-160.0, -140.0]) == pytest.approx(-139.96, abs=0.01)

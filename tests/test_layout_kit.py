import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import kit  # noqa: E402


def shapes(block, layer):
    number, datatype = kit.LAYERS[layer]
    found = []
    for polygon in block.top.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


@pytest.fixture
def block(tmp_path):
    return kit.Block("test_block", str(tmp_path))


def test_snap_rounds_to_the_5nm_grid():
    assert kit.snap(1.0024) == 1.0
    assert kit.snap(1.0026) == 1.005
    assert kit.snap(-0.0026) == -0.005


def test_cuts_fill_a_box_with_the_array_pitch(block):
    block.cuts("Via1", 0.0, 0.0, 1.0, 1.0)

    cuts = shapes(block, "Via1")
    assert len(cuts) == 4
    assert {round(c[2] - c[0], 3) for c in cuts} == {0.19}
    assert sorted({c[0] for c in cuts}) == [0.165, 0.645]


def test_narrow_box_still_gets_one_cut(block):
    block.cuts("Cont", 0.0, 0.0, 0.2, 0.2)
    assert shapes(block, "Cont") == [(0.02, 0.02, 0.18, 0.18)]


def test_via_from_metal1_to_metal3_lands_on_every_level(block):
    block.via("Metal1", "Metal3", 0.0, 0.0, 1.0, 1.0)

    assert len(shapes(block, "Via1")) == 4
    assert len(shapes(block, "Via2")) == 4
    assert shapes(block, "Via3") == []
    for metal in ("Metal1", "Metal2", "Metal3"):
        boxes = shapes(block, metal)
        assert boxes
        assert min(b[0] for b in boxes) <= 0.115 and max(b[2] for b in boxes) >= 0.885


def test_poly_contact_grows_metal1_to_enclose_the_cut(block):
    box = block.via("GatPoly", "Metal1", 0.0, 0.0, 0.16, 0.16)
    cut, = shapes(block, "Cont")
    assert box[0] <= cut[0] - 0.05 + 1e-9 and box[2] >= cut[2] + 0.05 - 1e-9


def test_top_metal_via_grows_to_its_minimum_width(block):
    box = block.via("Metal5", "TopMetal1", 0.0, 0.0, 0.6, 0.6)
    assert round(box[2] - box[0], 3) >= 1.64


def test_via_downwards_is_refused(block):
    with pytest.raises(ValueError, match="no via"):
        block.via("Metal3", "Metal1", 0.0, 0.0, 1.0, 1.0)


def test_rect_under_minimum_width_is_refused(block):
    with pytest.raises(ValueError, match="minimum width"):
        block.rect("Metal1", 0.0, 0.0, 0.1, 1.0)


def test_diagonal_wire_is_refused(block):
    with pytest.raises(ValueError, match="not Manhattan"):
        block.wire("Metal2", [(0.0, 0.0), (1.0, 1.0)], 0.3)


def test_label_puts_pin_and_text_on_the_layer(block):
    block.label("xtal", "Metal2", 0.0, 0.0, 1.0, 1.0)

    assert shapes(block, "Metal2.pin") == [(0.0, 0.0, 1.0, 1.0)]
    label, = block.top.labels
    assert (label.text, label.layer, label.texttype) == ("xtal", 10, 25)
    assert tuple(label.origin) == (0.5, 0.5)


def test_missing_pdk_python_fails(monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(SystemExit, match="PYTHON_EXE"):
        kit.pdk_python()

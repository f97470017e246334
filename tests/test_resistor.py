import klayout.db as kdb
import pytest

from dubtank import gallery
from dubtank.kit import KitError
from dubtank.layout import gds
from dubtank.layout.draw import DrawError
from dubtank.layout.layers import LAYERS
from dubtank.layout.resistor import ResistorDesign, _device, model_ohm, resistor_schematic
from dubtank.sim import read_figures, run_deck

RESISTORS = [name for name, (kind, _) in gallery.CELLS.items() if kind == "resistor"]
POLY_RES = (128, 0)
EXTBLOCK = (111, 0)

# SG13G2 Process Specification Rev. 1.2, sections 2.8 Rppd and 2.9 Rhigh: sheet resistance, line width delta and
# metal-to-body resistance, all at target
SPECIFICATION = {
    "rppd": (260.0, 0.006, 35.0),
    "rhigh": (1360.0, -0.040, 80.0),
}


# REQUESTS

@pytest.mark.parametrize("kind, w, l, bends, ps", [
    ("rppd", 0.49, 5, 0, 0.18),  # Rppd.a
    ("rhigh", 0.49, 5, 0, 0.18),  # Rhi.a
    ("rppd", 0.505, 5, 0, 0.18),  # off the 10 nm step
    ("rppd", 1000.01, 5, 0, 0.18),  # rppd_maxW
    ("rppd", 0.5, 0.495, 0, 0.18),  # rppd_minL
    ("rhigh", 0.5, 0.955, 0, 0.18),  # rhigh_minL
    ("rhigh", 0.5, 1000.005, 0, 0.18),  # rhigh_maxL
    ("rppd", 0.5, 5.002, 0, 0.18),  # off the 5 nm grid
    ("rppd", 0.5, 5, -1, 0.18),
    ("rhigh", 0.5, 5, 101, 0.18),  # rhigh_maxB
    ("rppd", 0.5, 5, 1.0, 0.18),
    ("rppd", 0.5, 5, True, 0.18),
    ("rppd", 0.5, 5, 1, 0.175),  # rppd_minPS
    ("rppd", 0.5, 5, 1, 0.365),  # stripes' implants apart
    ("rhigh", 0.5, 5, 2, 0.365),
    ("rppd", 0.5, 5, 3, 0.67),
])
def test_request_just_past_a_limit_is_refused(kind, w, l, bends, ps):
    with pytest.raises(DrawError):
        ResistorDesign("r", kind, w, l, bends, ps)


@pytest.mark.parametrize("kind, w, l, bends, ps", [
    ("rppd", 0.5, 0.5, 0, 0.18),
    ("rhigh", 0.5, 0.96, 0, 0.18),
    ("rppd", 0.51, 5, 0, 0.18),
    ("rppd", 1000, 5, 0, 0.18),
    ("rhigh", 0.5, 1000, 0, 0.18),
    ("rppd", 0.5, 5.005, 0, 0.18),
    ("rhigh", 0.5, 0.96, 100, 0.18),
    ("rppd", 0.5, 5, 1, 0.18),
    ("rppd", 0.5, 5, 2, 0.36),
    ("rhigh", 0.5, 5, 2, 0.36),
    ("rppd", 0.5, 5, 3, 0.36),
])
def test_request_just_inside_the_limits_is_drawn(kind, w, l, bends, ps):
    drawn = ResistorDesign("r", kind, w, l, bends, ps).draw()
    assert [port.name for port in drawn.ports] == ["A", "B", "VSS"]


@pytest.mark.parametrize("kind, w, l, bends, ps", [
    ("nokit", 1, 5, 0, 0.18),
    (None, 1, 5, 0, 0.18),
    ("rsil", 1, 5, 0, 0.18),
    ("rppd", "1u", 5, 0, 0.18),
    ("rppd", float("nan"), 5, 0, 0.18),
    ("rppd", 1, float("inf"), 0, 0.18),
    ("rppd", 1, None, 0, 0.18),
    ("rppd", 1, 5, "1", 0.18),
    ("rppd", 1, 5, 0, "0.18u"),
])
def test_garbled_request_is_refused(kind, w, l, bends, ps):
    with pytest.raises(DrawError):
        ResistorDesign("r", kind, w, l, bends, ps)


def test_schematic_and_model_refuse_what_the_drawing_refuses():
    with pytest.raises(DrawError):
        resistor_schematic("r", "rppd", 0.49, 5, 0, 0.18, "test", ["A", "B", "VSS"])
    with pytest.raises(DrawError):
        model_ohm("rhigh", 0.5, 5, 2, 0.365)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        ResistorDesign("r", "rppd", 1, 5)


@pytest.mark.parametrize("text, message", [
    ('{"techParams": {"rppd_minL": "0.50u",', "no readable techParams"),
    ('{"techParams": {"rppd_minL": "half", "rppd_maxL": "1m", "rppd_maxW": "1m", "rppd_minPS": "0.18u", '
     '"rppd_maxPS": "9.99u", "rppd_maxB": "100"}}', "rppd_minL is missing or unreadable"),
    ('{"techParams": {"rppd_minL": "0.50u", "rppd_maxL": "1m", "rppd_maxW": "1m", "rppd_minPS": "0.18u"}}',
     "rppd_maxPS is missing"),
    ('{"techParams": {"rppd_minL": "0.50u", "rppd_maxL": "1m", "rppd_maxW": "1m", "rppd_minPS": "0.18u", '
     '"rppd_maxPS": "9.99u", "rppd_maxB": 1.5}}', "rppd_maxB is missing or unreadable"),
])
def test_garbled_kit_limits_fail(tmp_path, monkeypatch, text, message):
    table = tmp_path / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    table.parent.mkdir(parents=True)
    table.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=message):
        ResistorDesign("r", "rppd", 1, 5)


def test_pcell_that_stops_part_way_is_caught():
    # an even bend count at this space trips the kit's rppd PCell; check_request refuses it before drawing
    with pytest.raises(DrawError, match="stopped before its end"):
        _device("rppd", 0.5, 5, 2, 0.4, None)


# DRAWING

def _region(path, layer):
    layout, top = gds.load(path)
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("name", RESISTORS)
def test_extblock_and_implant_cover_the_body(tmp_path, name):
    path = gallery.write(gallery.cell(name), tmp_path)
    body = _region(path, POLY_RES)
    assert not body.is_empty()
    assert (body - _region(path, EXTBLOCK)).is_empty()
    implant = _region(path, LAYERS["nSD"])
    if gallery.CELLS[name][1]["kind"] == "rhigh":
        assert (body - implant).is_empty()
    else:
        assert implant.is_empty()


@pytest.mark.parametrize("name", RESISTORS)
def test_pins_are_named_as_the_schematic(tmp_path, name):
    path = gallery.write(gallery.cell(name), tmp_path)
    text = (tmp_path / "cells" / f"{name}.spice").read_text()
    pins = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))

    layout, top = gds.load(path)
    labels = {}
    for shape in top.shapes(layout.find_layer(*LAYERS["Metal1.text"])).each():
        labels[shape.text.string] = kdb.Point(shape.text.x, shape.text.y)
    pin_shapes = _region(path, LAYERS["Metal1.pin"])
    assert sorted(labels) == sorted(pins) == ["A", "B", "VSS"]
    for point in labels.values():
        assert not pin_shapes.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).is_empty()


# VALUE

@pytest.mark.parametrize("name", ["resistor_rppd_typ", "resistor_rhigh_typ"])
def test_model_value_agrees_with_the_specification(name):
    params = gallery.CELLS[name][1]
    sheet, width_delta, end = SPECIFICATION[params["kind"]]
    hand = sheet * params["l"] / (params["w"] + width_delta) + 2 * end / params["w"]
    assert gallery.cell(name).model_ohm == pytest.approx(hand, rel=0.1)


@pytest.mark.parametrize("name", RESISTORS)
def test_model_value_agrees_with_ngspice(tmp_path, name):
    design = gallery.cell(name)
    deck = "\n".join([
        f"* {name} at 1 V",
        ".lib cornerRES.lib res_typ",
        design.schematic("test"),
        f"X1 a 0 0 {name}",
        "V1 a 0 1",
        ".control",
        "op",
        "let ohm = -1 / i(V1)",
        "print ohm",
        ".endc",
        ".end",
    ]) + "\n"
    output = run_deck(deck, tmp_path)
    ohm = read_figures(output, ["ohm"], name)["ohm"]
    assert design.model_ohm == pytest.approx(ohm, rel=0.02)

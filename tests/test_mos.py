import gdstk
import pytest

from dubtank import gallery
from dubtank.layout.designs import MirrorDesign
from dubtank.layout.draw import DrawError
from dubtank.layout.layers import LAYERS
from dubtank.layout import mim, mos
from dubtank.layout.mos import compensation_side, gate_area, mirror_cell, mirror_schematic, row_order
from dubtank.rules.guard_ring import check

MIRRORS = [name for name, (kind, _) in gallery.CELLS.items() if kind == "mirror"]


def test_gallery_holds_the_smallest_a_typical_and_the_largest_mirror():
    sizes = [(gallery.CELLS[name][1]["ratio"], gallery.CELLS[name][1]["fingers"]) for name in MIRRORS]
    assert sizes == [(12, 1), (16, 2), (20, 4)]


# REQUESTS
@pytest.mark.parametrize("ratio, fingers, finger_width, length, message", [
    (10, 1, 10, 1, "ratio"), (22, 1, 10, 1, "ratio"), (13, 1, 10, 1, "ratio"), (12.0, 1, 10, 1, "ratio"),
    (12, 0, 10, 1, "fingers"), (12, 5, 10, 1, "fingers"), (12, 1.0, 10, 1, "fingers"),
    (12, 4, 0.29, 0.13, "finger width"), (12, 4, 1.255, 0.5, "finger width"), (12, 1, 10.01, 1, "finger width"),
    (12, 1, 10, 0.12, "kit's"), (12, 1, 10, 0.135, "off the"), (12, 4, 10, 10.01, "kit's"),
    (12, 1, 4.99, 0.5, "W/L"), (12, 1, 4.9, 0.49, "shorter than"),
])
def test_request_outside_the_range_is_refused(ratio, fingers, finger_width, length, message):
    with pytest.raises(DrawError, match=message):
        MirrorDesign("mirror", ratio, fingers, finger_width, length)


@pytest.mark.parametrize("ratio, fingers, finger_width, length", [(12, 1, 5, 0.5), (12, 4, 1.25, 0.5), (20, 4, 10, 4)])
def test_request_at_the_range_ends_is_drawn(ratio, fingers, finger_width, length):
    assert MirrorDesign("mirror", ratio, fingers, finger_width, length).draw()


# VB'S CAP_CMIM
@pytest.mark.parametrize("sizes", [(12, 1, 5.0, 0.5), (16, 2, 10.0, 2.0), (20, 4, 10.0, 4.0)])
def test_compensation_is_the_least_step_that_holds_the_density(sizes):
    side = compensation_side(*sizes)
    target = mos.COMPENSATION_F_PER_UM2 * gate_area(*sizes)
    densities = mim.kit_densities()
    assert mim.unit_capacitance(side, densities) >= target
    assert mim.unit_capacitance(side - 0.1, densities) < target


def test_gate_area_counts_the_tail_the_reference_and_two_replicas():
    assert gate_area(16, 2, 10.0, 2.0) == pytest.approx(19 * 40)


def test_compensation_beyond_one_cap_cmim_is_refused(monkeypatch):
    monkeypatch.setattr(mos, "COMPENSATION_F_PER_UM2", 3e-15)
    with pytest.raises(DrawError, match="more than one cap_cmim"):
        compensation_side(20, 4, 10.0, 4.0)


def test_schematic_refuses_what_the_drawing_refuses():
    with pytest.raises(DrawError):
        mirror_schematic("mirror", 13, 1, 10, 2, "test", ["VB", "TAIL", "VTANK", "VSS"])


# PLACEMENT
@pytest.mark.parametrize("ratio", [12, 14, 16, 18, 20])
def test_tail_and_reference_share_one_centroid(ratio):
    order = row_order(ratio)
    middle = (len(order) - 1) / 2
    tail = [index for index, kind in enumerate(order) if kind == "T"]
    assert order.index("M") == middle
    assert len(tail) == ratio and sum(tail) / ratio == middle
    assert order[0] == order[-1] == "D"
    assert [index for index, kind in enumerate(order) if kind == "R"] == [middle - 1, middle + 1]


@pytest.mark.parametrize("name", MIRRORS)
def test_schematic_holds_each_drawn_device(name):
    item = gallery.cell(name)
    drawn, group = mirror_cell(name, item.ratio, item.fingers, item.finger_width, item.length)
    lines = [line.split() for line in gallery.cell(name).schematic("test").splitlines() if line.startswith("X")]
    units = [line for line in lines if line[0][1] in "TMRD"]
    assert [line[0][1] for line in units] == list(row_order(item.ratio))
    assert {tuple(line[5:]) for line in units} == {
        ("sg13_lv_nmos", f"w={item.finger_width * item.fingers:g}u", f"l={item.length:g}u", f"ng={item.fingers}")}
    assert sum(line[1:3] == ["TAIL", "X"] for line in units) == item.ratio
    assert [line[1:5] for line in units if line[0] == "XM0"] == [["D0", "X", "VSS", "VSS"]]
    assert {line[0]: line[1:4] for line in lines if line[0] in ("XC", "XQR")} == {
        "XC": ["VB", "VB", "D0"], "XQR": ["VTANK", "VB", "X"]}
    side = compensation_side(item.ratio, item.fingers, item.finger_width, item.length)
    assert [line[1:] for line in lines if line[0] == "XCB"] == [["VB", "VSS", "cap_cmim", f"w={side:g}u", f"l={side:g}u"]]
    assert len(drawn.cell.references) == len(lines)
    assert len(group.devices) == item.ratio + 1


@pytest.mark.parametrize("name", MIRRORS)
def test_ports(name):
    ports = {port.name: port for port in gallery.cell(name).draw().ports}
    assert list(ports) == ["VB", "TAIL", "VTANK", "VSS"]
    assert ports["VB"].direction == "input"
    header = next(line for line in gallery.cell(name).schematic("test").splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == list(ports)


@pytest.mark.parametrize("fingers, finger_width, length", [(1, 5.0, 0.5), (4, 1.25, 0.5), (4, 10.0, 2.0)])
def test_kit_unit_has_its_gates_and_contacts(fingers, finger_width, length):
    drawn, _ = mirror_cell("mirror", 12, fingers, finger_width, length)
    unit = next(reference.cell for reference in drawn.cell.references
                if reference.cell.name.startswith(f"nmos_w{round(finger_width * fingers * 1000)}n"))
    count = {name: sum((polygon.layer, polygon.datatype) == LAYERS[name] for polygon in unit.polygons)
             for name in ("GatPoly", "Cont")}
    assert count["GatPoly"] >= fingers
    assert count["Cont"] >= fingers + 1


# GUARD RING
def _written(tmp_path, name, strip_ring):
    lib = gdstk.Library(unit=1e-9, precision=1e-9)
    item = gallery.cell(name)
    drawn, group = mirror_cell(name, item.ratio, item.fingers, item.finger_width, item.length, lib)
    if strip_ring:
        ring = {LAYERS[layer] for layer in ("Activ", "pSD", "Cont")}
        drawn.cell.remove(*[shape for shape in drawn.cell.polygons if (shape.layer, shape.datatype) in ring])
    path = tmp_path / f"{name}.gds"
    lib.write_gds(str(path))
    return check(path, [group])


def test_ring_surrounds_the_tail_group(tmp_path):
    [verdict] = _written(tmp_path, "mirror_min", strip_ring=False)
    assert verdict.passed and "13 devices inside one closed tie ring" in verdict.reason


def test_mirror_without_its_ring_fails(tmp_path):
    [verdict] = _written(tmp_path, "mirror_min", strip_ring=True)
    assert not verdict.passed and "lies in no closed ring" in verdict.reason

import gdstk
import klayout.db as kdb
import pytest

from dubtank import gallery
from dubtank.layout import gds
from dubtank.layout.designs import HbtPairDesign
from dubtank.layout.draw import DrawError
from dubtank.layout.hbt import centroid_order, pair_cell, pair_schematic
from dubtank.layout.layers import LAYERS

PAIRS = [name for name, (kind, _) in gallery.CELLS.items() if kind == "hbt_pair"]


def test_gallery_holds_the_smallest_a_typical_and_the_largest_pair():
    sizes = [(gallery.CELLS[name][1]["per_side"], gallery.CELLS[name][1]["nx"]) for name in PAIRS]
    assert sizes == [(2, 1), (2, 2), (8, 10)]


@pytest.mark.parametrize("per_side, nx", [(3, 1), (0, 1), (10, 1), (2, 0), (2, 11), (2, 1.5), (2.0, 1)])
def test_request_outside_the_range_is_refused(per_side, nx):
    with pytest.raises(DrawError):
        HbtPairDesign("pair", per_side, nx)


def test_request_at_the_range_ends_is_drawn():
    for per_side, nx in ((2, 1), (8, 10)):
        assert HbtPairDesign("pair", per_side, nx).draw()


@pytest.mark.parametrize("per_side", [2, 4, 6, 8])
def test_both_sides_share_one_centroid(per_side):
    order = centroid_order(per_side)
    positions = {side: [index for index, each in enumerate(order) if each == side] for side in "AB"}
    assert len(positions["A"]) == len(positions["B"]) == per_side
    assert sum(positions["A"]) == sum(positions["B"])


@pytest.mark.parametrize("name", PAIRS)
def test_schematic_holds_each_drawn_device(name):
    params = gallery.CELLS[name][1]
    drawn, group = pair_cell(name, **params)
    text = gallery.cell(name).schematic("test")
    devices = [line.split() for line in text.splitlines() if line.startswith("XQ")]
    assert len(devices) == len(group.devices) == len(drawn.cell.references) == 2 * params["per_side"]
    assert all(device[4:] == ["VSS", "npn13G2", f"Nx={params['nx']}"] for device in devices)
    sides = [device[1:4] for device in devices]
    assert sides.count(["CP", "BP", "E"]) == sides.count(["CN", "BN", "E"]) == params["per_side"]
    assert {reference.cell.name for reference in drawn.cell.references} == {f"npn13G2_nx{params['nx']}"}


def test_schematic_refuses_what_the_drawing_refuses():
    with pytest.raises(DrawError):
        pair_schematic("pair", 3, 1, "test", ["CP", "CN", "BP", "BN", "E", "VSS"])


@pytest.mark.parametrize("nx", [1, 2, 10])
def test_kit_device_has_the_requested_emitters(nx):
    drawn, _ = pair_cell("pair", 2, nx)
    device = drawn.cell.references[0].cell
    windows = [polygon for polygon in device.polygons if (polygon.layer, polygon.datatype) == LAYERS["EmWind"]]
    assert len(windows) == nx


def _metal(path, layer):
    layout, top = gds.load(path)
    index = layout.find_layer(*LAYERS[layer])
    return kdb.Region(top.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("name", PAIRS)
def test_cross_coupled_loops_are_wired_alike(tmp_path, name):
    # Each net's own metal on Metal2 and Metal3, the collector of one side with the base of the other
    path = gallery.write(gallery.cell(name), tmp_path)
    ports = {port.name: port for port in gallery.cell(name).draw().ports}
    metal2, metal3 = _metal(path, "Metal2"), _metal(path, "Metal3")
    vias = _metal(path, "Via2")

    def net_area(port):
        bus = metal3.interacting(kdb.Region(kdb.Box(*[round(value * 1000) for value in
                                                      (ports[port].x, ports[port].y) * 2]).enlarged(1)))
        stubs = metal2.interacting(vias & bus)
        return bus.area() + stubs.area()

    assert net_area("CP") + net_area("BN") == net_area("CN") + net_area("BP")
    assert net_area("CP") != net_area("CN")


@pytest.mark.parametrize("name", PAIRS)
def test_nearer_buses_carry_cp_and_bp(name):
    ports = {port.name: port for port in gallery.cell(name).draw().ports}
    assert ports["E"].y < ports["BN"].y < ports["BP"].y < ports["CP"].y < ports["CN"].y


@pytest.mark.parametrize("name", PAIRS)
def test_emitter_lead_leaves_the_row_at_its_middle(name):
    drawn, group = pair_cell(name, **gallery.CELLS[name][1])
    emitter = next(port for port in drawn.ports if port.name == "E")
    centres = [reference.bounding_box() for reference in drawn.cell.references]
    middle = (min(low[0] for low, _ in centres) + max(high[0] for _, high in centres)) / 2000
    assert emitter.x == pytest.approx(middle, abs=1e-9)


def test_two_pairs_share_one_device_cell(tmp_path):
    lib = gdstk.Library(unit=1e-9, precision=1e-9)
    first, _ = pair_cell("first", 2, 2, lib)
    second, _ = pair_cell("second", 4, 2, lib)
    top = lib.new_cell("top")
    top.add(gdstk.Reference(first.cell), gdstk.Reference(second.cell, (0, 40000)))
    lib.write_gds(str(tmp_path / "two.gds"))
    layout = kdb.Layout()
    layout.read(str(tmp_path / "two.gds"))
    assert sorted(cell.name for cell in layout.each_cell()) == ["first", "npn13G2_nx2", "second", "top"]

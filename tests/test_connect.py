import gdstk
import pytest

from dubtank.inductor.geometry import Spiral
from dubtank.layout.connect import STACK, ConnectError, check_connectivity, main
from dubtank.layout.layers import LAYERS
from dubtank.layout.spiral import STUB_NM, TIE_GAP_NM, TIE_WIDTH_NM, ind_box_nm, spiral_cell, write_spiral_gds

SIZES = [
    Spiral("square", n=1, w=2, s=2, d_in=2),
    Spiral("square", n=3.25, w=10, s=5, d_in=100),
    Spiral("square", n=4, w=30, s=5, d_in=75),
]
TYPICAL = Spiral("square", n=2.5, w=10, s=5, d_in=60)  # outer lead leaves upwards
LAYER = dict(STACK)


def write(cell, path):
    lib = gdstk.Library(unit=1e-9, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
    return path


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER.get(layer) or LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


@pytest.mark.parametrize("spiral", SIZES, ids=["smallest", "typical", "largest"])
def test_correct_spiral_passes(tmp_path, spiral):
    assert check_connectivity(write_spiral_gds(spiral, tmp_path / "spiral.gds")) == []


def test_missing_vias_open(tmp_path):
    cell = spiral_cell(TYPICAL, "novia").cell
    cell.filter([LAYERS["TopVia2"]], remove=True)
    assert check_connectivity(write(cell, tmp_path / "novia.gds")) == ["open between LA and LB"]


def test_cut_underpass_open(tmp_path):
    cell = spiral_cell(TYPICAL, "cut").cell
    number, datatype = LAYERS["TopMetal1"]
    underpass = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    cell.remove(*underpass)
    gap = gdstk.rectangle((-1000, -3000), (11000, 0))
    cell.add(*gdstk.boolean(underpass, gap, "not", layer=number, datatype=datatype))
    assert check_connectivity(write(cell, tmp_path / "cut.gds")) == [
        "open between LA and LB", "stray TopMetal1 inside the IND area at (5, 5) um"]


def test_underpass_wired_to_outer_lead_short(tmp_path):
    cell = spiral_cell(TYPICAL, "bypass").cell
    x0, y0, x1, y1 = ind_box_nm(TYPICAL)
    lead = 100000  # left edge of the outer lead

    # TopMetal1 ring outside IND from the LB stub to under the LA stub
    box(cell, "TopMetal1", 0, y0 - STUB_NM, x1 + 4000, y0 - STUB_NM + 1000)
    box(cell, "TopMetal1", x1 + 3000, y0 - STUB_NM, x1 + 4000, y1 + 2000)
    box(cell, "TopMetal1", lead, y1 + 1000, x1 + 4000, y1 + 2000)
    box(cell, "TopVia2", lead + 1000, y1 + 1050, lead + 1900, y1 + 1950)
    assert check_connectivity(write(cell, tmp_path / "bypass.gds")) == [
        "short between LA and LB that bypasses the TopVia2 array at the inner end"]


def test_underpass_tied_to_ground_fails(tmp_path):
    cell = spiral_cell(TYPICAL, "grounded").cell
    x0, y0, _, _ = ind_box_nm(TYPICAL)
    tie = x0 - TIE_GAP_NM - TIE_WIDTH_NM
    left = tie - 2000

    # Metal1 pad on the foot of the tie, a via stack up to a TopMetal1 strip from the LB stub
    box(cell, "Metal1", left, y0 - STUB_NM, tie + TIE_WIDTH_NM, y0 + 500)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        box(cell, metal, left, y0 - STUB_NM, left + 1500, y0 - STUB_NM + 1500)
    for via in ("Via1", "Via2", "Via3", "Via4"):
        box(cell, via, left + 500, y0 - STUB_NM + 500, left + 690, y0 - STUB_NM + 690)
    box(cell, "TopVia1", left + 500, y0 - STUB_NM + 500, left + 920, y0 - STUB_NM + 920)
    box(cell, "TopMetal1", left, y0 - STUB_NM, TYPICAL.w * 1000, y0 - STUB_NM + 1500)
    assert check_connectivity(write(cell, tmp_path / "grounded.gds")) == ["LA and LB are joined to VSS"]


def test_stray_turn_metal_fails(tmp_path):
    cell = spiral_cell(TYPICAL, "stray").cell
    box(cell, "TopMetal2", 30000, 40000, 35000, 45000)
    assert check_connectivity(write(cell, tmp_path / "stray.gds")) == [
        "stray TopMetal2 inside the IND area at (32.5, 42.5) um"]


def test_via_at_crossing_fails(tmp_path):
    cell = spiral_cell(TYPICAL, "crossing").cell
    box(cell, "TopVia2", 4000, -11000, 4900, -10100)
    problems = check_connectivity(write(cell, tmp_path / "crossing.gds"))
    assert len(problems) == 1
    assert problems[0].startswith("TopVia2 inside the IND area in 2 groups")
    assert "(5, 5) um" in problems[0] and "(5, -10) um" in problems[0]


def test_missing_port_label_refused(tmp_path):
    cell = spiral_cell(TYPICAL, "nolabel").cell
    cell.remove(*[label for label in cell.labels if label.text == "LB" and label.layer == LAYERS["TopMetal1"][0]])
    with pytest.raises(ConnectError, match="no LB label"):
        check_connectivity(write(cell, tmp_path / "nolabel.gds"))


def test_garbled_file_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 4)
    with pytest.raises(ConnectError):
        check_connectivity(path)


def test_command_counts_refusal_as_failure(tmp_path, capsys):
    good = write_spiral_gds(TYPICAL, tmp_path / "good.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"garbage")
    assert main([str(good), str(garbled)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"PASS {good}"
    assert lines[1].startswith(f"FAIL {garbled}: not a GDS stream")
    assert lines[-1] == "connect: 1 passed, 1 failed"

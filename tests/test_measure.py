import gdstk
import pytest

from dubtank.inductor import geometry
from dubtank.inductor.geometry import Spiral
from dubtank.layout.layers import LAYERS
from dubtank.layout.measure import Measured, MeasureError, compare, measure
from dubtank.layout.spiral import SpiralRuleError, check_request, spiral_cell, write_spiral_gds

SIZES = [
    Spiral("square", n=1, w=2, s=2, d_in=2),
    Spiral("square", n=3.25, w=10, s=5, d_in=100),
    Spiral("square", n=4, w=30, s=5, d_in=75),
]


def write(cell, path):
    lib = gdstk.Library(unit=1e-9, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
    return path


@pytest.mark.parametrize("spiral", SIZES, ids=["smallest", "typical", "largest"])
def test_correct_spiral_passes(tmp_path, spiral):
    measured = measure(write_spiral_gds(spiral, tmp_path / "spiral.gds"))
    assert compare(spiral, measured) == []
    assert measured.n == spiral.n
    assert measured.d_in_um == spiral.d_in


@pytest.mark.parametrize("n", [1.25, 2, 2.5, 2.75])
def test_quarter_turn_short_fails(tmp_path, n):
    request = Spiral("square", n=n, w=10, s=5, d_in=60)
    drawn = Spiral("square", n=n - 0.25, w=10, s=5, d_in=60)
    problems = compare(request, measure(write_spiral_gds(drawn, tmp_path / "short.gds")))
    assert problems == [f"n = {n - 0.25:g}, requested {n:g}"]


def test_widened_turn_fails(tmp_path):
    spiral = Spiral("square", n=2.5, w=10, s=5, d_in=60)
    cell = spiral_cell(spiral, "widened").cell
    (x0, y0), (x1, y1) = geometry.segments_nm(spiral)[5]
    half = spiral.w * 1000 / 2
    layer, datatype = LAYERS["TopMetal2"]
    cell.add(gdstk.rectangle((min(x0, x1) - half - 500, min(y0, y1)), (max(x0, x1) + half, max(y0, y1)),
                             layer=layer, datatype=datatype))
    problems = compare(spiral, measure(write(cell, tmp_path / "widened.gds")))
    assert "segment 5 is 10.5 um wide, requested w = 10 um" in problems
    assert any("from the next turn" in problem for problem in problems)


def test_grid_step_is_seen(tmp_path):
    request = Spiral("square", n=2, w=10, s=5, d_in=60)
    drawn = Spiral("square", n=2, w=10, s=5.005, d_in=60)
    problems = compare(request, measure(write_spiral_gds(drawn, tmp_path / "wide_gap.gds")))
    assert problems
    assert all("from the next turn" in problem for problem in problems)


def test_inner_diameter_is_compared(tmp_path):
    request = Spiral("square", n=2, w=10, s=5, d_in=60)
    drawn = Spiral("square", n=2, w=10, s=5, d_in=60.01)
    assert compare(request, measure(write_spiral_gds(drawn, tmp_path / "d_in.gds"))) == [
        "d_in = 60.01 um, requested 60 um"]


def test_no_spiral_fails(tmp_path):
    cell = gdstk.Cell("plain")
    layer, datatype = LAYERS["Metal1"]
    cell.add(gdstk.rectangle((0, 0), (1000, 1000), layer=layer, datatype=datatype))
    with pytest.raises(MeasureError, match="no IND area"):
        measure(write(cell, tmp_path / "plain.gds"))


def test_missing_via_fails(tmp_path):
    spiral = Spiral("square", n=2, w=10, s=5, d_in=60)
    cell = spiral_cell(spiral, "novia").cell
    cell.filter([LAYERS["TopVia2"]], remove=True)
    with pytest.raises(MeasureError, match="no TopVia2"):
        measure(write(cell, tmp_path / "novia.gds"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.gds: cannot be opened"):
        measure(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 4)
    with pytest.raises(MeasureError):
        measure(path)


def allowed(spiral):
    try:
        check_request(spiral)
    except SpiralRuleError:
        return False
    return True


GRID = [
    spiral
    for n in (1, 1.25, 1.5, 1.75, 2.25, 5)
    for w, s in ((2, 2), (2.005, 2.01), (12.345, 5.005), (30, 8))
    for d_in in (s, 9.995, 61.5)
    if d_in >= s and allowed(spiral := Spiral("square", n=n, w=w, s=s, d_in=d_in))
]


def test_grid_of_correct_spirals_passes(tmp_path):
    assert len(GRID) > 50
    failures = {}
    for index, spiral in enumerate(GRID):
        problems = compare(spiral, measure(write_spiral_gds(spiral, tmp_path / f"grid{index}.gds")))
        if problems:
            failures[spiral] = problems
    assert failures == {}


def test_drawn_spiral_of_one_turn_takes_s_from_the_step(tmp_path):
    spiral = Spiral("square", n=1, w=10, s=7.5, d_in=40)
    measured = measure(write_spiral_gds(spiral, tmp_path / "one_turn.gds"))
    assert measured.spaces_um == []
    assert measured.spiral() == spiral


def test_drawn_spiral_needs_three_segments():
    with pytest.raises(MeasureError, match="too few"):
        Measured(shape="square", segments=2, widths_um=[10, 10], lengths_um=[20]).spiral()


def test_half_nanometre_unit_fails(tmp_path):
    lib = gdstk.Library(unit=1e-6, precision=5e-10)
    lib.add(spiral_cell(Spiral("square", n=2, w=10, s=5, d_in=60), "fine").cell)
    lib.write_gds(str(tmp_path / "fine.gds"))
    with pytest.raises(MeasureError, match="database unit 0.0005 um, expected 0.001 um"):
        measure(tmp_path / "fine.gds")

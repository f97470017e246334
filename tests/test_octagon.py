import math
from dataclasses import replace

import gdstk
import klayout.db as kdb
import pytest

from dubtank.inductor import geometry
from dubtank.inductor.geometry import Spiral
from dubtank.inductor.jenei import inductance
from dubtank.kit import drc_rule
from dubtank.layout.layers import LAYERS
from dubtank.layout.measure import MeasureError, compare, measure
from dubtank.layout.spiral import (SpiralRuleError, check_request, spiral_cell, underpass_crossings,
                                   write_spiral_gds)

# Allowed octagons across the generator's range, with the smallest hole for the smallest trace
GRID = [
    Spiral("octagon", n=1, w=2, s=2, d_in=3.305),
    Spiral("octagon", n=1.25, w=2, s=2, d_in=10),
    Spiral("octagon", n=2.5, w=5, s=2, d_in=50),
    Spiral("octagon", n=2.75, w=10, s=5, d_in=60),
    Spiral("octagon", n=3.25, w=10, s=5, d_in=100),
    Spiral("octagon", n=4, w=30, s=5, d_in=75),
    Spiral("octagon", n=5, w=5.005, s=5, d_in=40),
    Spiral("octagon", n=1.5, w=30, s=5, d_in=30.045),
]


def ids(spiral):
    return f"n{spiral.n:g}_w{spiral.w:g}_s{spiral.s:g}_d{spiral.d_in:g}"


def write(cell, path):
    lib = gdstk.Library(unit=1e-9, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
    return path


def coil(spiral):
    cell = spiral_cell(spiral, "octagon").cell
    layer, datatype = LAYERS["TopMetal2"]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


def as_square(spiral):
    return Spiral("square", n=spiral.n, w=spiral.w, s=spiral.s, d_in=spiral.d_in)


# DRAWING

@pytest.mark.parametrize("spiral", GRID, ids=ids)
def test_vertices_on_grid_and_diagonals_at_45_degrees(spiral):
    for polygon in coil(spiral):
        points = polygon.points.tolist()
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            assert x0 % geometry.GRID_NM == 0 and y0 % geometry.GRID_NM == 0
            dx, dy = x1 - x0, y1 - y0
            assert dx == 0 or dy == 0 or abs(dx) == abs(dy)


@pytest.mark.parametrize("spiral", GRID, ids=ids)
def test_spaces_and_widths_hold_the_request(spiral):
    region = kdb.Region()
    for polygon in coil(spiral):
        region.insert(kdb.Polygon([kdb.Point(round(x), round(y)) for x, y in polygon.points]))
    region.merge()
    assert region.space_check(round(spiral.s * 1000)).is_empty()
    # A diagonal may be up to one grid step narrower than w, and is at w = 30 um (Slt.c)
    assert region.width_check(round(min(spiral.w, drc_rule("Slt.c")) * 1000) - geometry.GRID_NM).is_empty()


@pytest.mark.parametrize("spiral", GRID, ids=ids)
def test_octagon_shares_the_square_box(spiral):
    assert geometry.d_out_um(spiral) == geometry.d_out_um(as_square(spiral))
    octagon = gdstk.Cell("both")
    octagon.add(*coil(spiral))
    square = gdstk.Cell("both")
    square.add(*coil(as_square(spiral)))
    assert octagon.bounding_box() == square.bounding_box()


def test_diagonal_widths_by_hand():
    # 10 um: 14.142 um along an axis rounds to 14.140; 30 um: 42.426 um would break Slt.c, so 42.420
    assert geometry.diagonal_width_nm(Spiral("octagon", n=2, w=10, s=5, d_in=60)) == 14140
    assert geometry.diagonal_width_nm(Spiral("octagon", n=2, w=30, s=5, d_in=60)) == 42420
    assert geometry.diagonal_width_nm(Spiral("octagon", n=2, w=2, s=2, d_in=60)) == 2830
    assert geometry.diagonal_space_nm(Spiral("octagon", n=2, w=10, s=5, d_in=60)) == 7075


def test_underpass_crosses_as_many_turns_as_the_square():
    spiral = Spiral("octagon", n=3.25, w=10, s=5, d_in=100)
    assert underpass_crossings(spiral) == underpass_crossings(as_square(spiral)) == 3


# REQUEST LIMITS

@pytest.mark.parametrize("refused, accepted, reason", [
    (Spiral("octagon", n=1, w=2, s=2, d_in=3.3), Spiral("octagon", n=1, w=2, s=2, d_in=3.305), "hole is 1.9"),
    (Spiral("octagon", n=2, w=10, s=5, d_in=9.09), Spiral("octagon", n=2, w=10, s=5, d_in=9.095), "hole is 4.99"),
    (Spiral("octagon", n=1, w=30, s=5, d_in=30.04), Spiral("octagon", n=1, w=30, s=5, d_in=30.045), "via pad"),
])
def test_smallest_hole_is_refused_just_below(refused, accepted, reason):
    with pytest.raises(SpiralRuleError, match=reason):
        check_request(refused)
    check_request(accepted)


def test_square_limits_hold_for_the_octagon():
    with pytest.raises(SpiralRuleError, match="TM2.bR"):
        check_request(Spiral("octagon", n=2, w=5.005, s=4.995, d_in=60))
    with pytest.raises(SpiralRuleError, match="GFil.i"):
        check_request(Spiral("octagon", n=4, w=30, s=5, d_in=80.005))


# LENGTH AND INDUCTANCE

def section3_length_um(n, d_in, d_out, sides):
    """Length of an N-sided spiral, circular-inductor paper, Section 3: l = n d_avg N tan(pi / N)."""
    return n * (d_in + d_out) / 2 * sides * math.tan(math.pi / sides)


@pytest.mark.parametrize("n", [1, 1.5, 2, 2.5, 3, 4])
def test_square_length_is_section3_for_whole_and_half_turns(n):
    spiral = Spiral("square", n=n, w=10, s=5, d_in=100)
    expected = section3_length_um(n, spiral.d_in, geometry.d_out_um(spiral), 4)
    assert geometry.length_um(spiral) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("n, tolerance", [(1, 0.037), (1.5, 0.025), (2, 0.018), (2.5, 0.018), (3, 0.012), (4, 0.012)])
@pytest.mark.parametrize("w, s, d_in", [(2, 2, 10), (10, 5, 100), (30, 5, 75), (2, 2, 340)])
def test_octagon_length_follows_section3(n, tolerance, w, s, d_in):
    spiral = Spiral("octagon", n=n, w=w, s=s, d_in=d_in)
    expected = section3_length_um(n, d_in, geometry.d_out_um(spiral), 8)
    assert geometry.length_um(spiral) == pytest.approx(expected, rel=tolerance)


def test_octagon_length_by_hand():
    # n = 1, w = 10, s = 5, d_in = 100. Corner 0 cuts (110 - 7.5) / (2 + sqrt 2) = 30.021 um off a corner at
    # x + y = 10 um, so its inner edge lies at -x - y = snap(-40.021 - 14.14 / 2) = -47.09 um and its outer edge at
    # -32.95 um. The pad starts at x = 32.95 um and its centre is 5 um further on.
    spiral = Spiral("octagon", n=1, w=10, s=5, d_in=100)
    points = geometry.centreline_nm(spiral)
    assert points[0] == (37950.0, 5000.0)
    lengths = geometry.segment_lengths_nm(spiral)
    assert len(lengths) == 7
    assert sum(lengths) / 1000 == pytest.approx(geometry.length_um(spiral))
    # Orthogonal sides 0, 2 and 4 end at the cuts; the diagonals are sqrt 2 times their run along an axis
    assert lengths[1] == pytest.approx(math.dist(points[1], points[2]))
    assert abs(points[2][0] - points[1][0]) == abs(points[2][1] - points[1][1])


def test_octagon_has_less_inductance_than_its_square(stack):
    octagon = Spiral("octagon", n=3.25, w=10, s=5, d_in=100)
    # The octagon is 0.83 times as long, and Ls falls faster than l
    assert geometry.length_um(octagon) / geometry.length_um(as_square(octagon)) == pytest.approx(0.825, abs=0.005)
    ratio = inductance(octagon, stack.t_tm2) / inductance(as_square(octagon), stack.t_tm2)
    assert 0.7 < ratio < 0.8


# RE-MEASURE

@pytest.mark.parametrize("spiral", GRID, ids=ids)
def test_drawn_octagon_reads_back(tmp_path, spiral):
    measured = measure(write_spiral_gds(spiral, tmp_path / "octagon.gds"))
    assert measured.shape == "octagon"
    assert compare(spiral, measured) == []
    assert measured.spiral() == spiral


@pytest.mark.parametrize("n", [1.25, 2, 3.25])
def test_octagon_quarter_turn_short_fails(tmp_path, n):
    request = Spiral("octagon", n=n, w=10, s=5, d_in=60)
    drawn = Spiral("octagon", n=n - 0.25, w=10, s=5, d_in=60)
    assert compare(request, measure(write_spiral_gds(drawn, tmp_path / "short.gds"))) == [
        f"n = {n - 0.25:g}, requested {n:g}"]


def test_square_drawn_for_an_octagon_fails(tmp_path):
    spiral = Spiral("octagon", n=2, w=10, s=5, d_in=60)
    problems = compare(spiral, measure(write_spiral_gds(as_square(spiral), tmp_path / "square.gds")))
    assert problems[0] == "shape square, requested octagon"


@pytest.mark.parametrize("field, value, words", [
    ("s", 5.005, "from the next turn"),
    ("w", 10.005, "wide"),
    ("d_in", 60.005, "d_in = 60.005 um, requested 60 um"),
])
def test_octagon_grid_step_is_seen(tmp_path, field, value, words):
    request = Spiral("octagon", n=2.25, w=10, s=5, d_in=60)
    drawn = replace(request, **{field: value})
    problems = compare(request, measure(write_spiral_gds(drawn, tmp_path / "step.gds")))
    assert any(words in problem for problem in problems)
    # The step also moves the cuts, which the centreline lengths show
    assert all(words in problem or "on its centreline" in problem for problem in problems)


def test_diagonals_one_step_wide_fail(tmp_path, monkeypatch):
    spiral = Spiral("octagon", n=2.25, w=10, s=5, d_in=60)
    drawn_width = geometry.diagonal_width_nm(spiral) + geometry.GRID_NM
    with monkeypatch.context() as patch:
        patch.setattr(geometry, "diagonal_width_nm", lambda _: drawn_width)
        path = write_spiral_gds(spiral, tmp_path / "wide_diagonals.gds")
    problems = compare(spiral, measure(path))
    assert "segment 1 is 10.002 um wide, requested w = 10 um (9.9985 um on a diagonal)" in problems
    assert all(int(problem.split()[1]) % 2 for problem in problems if "wide" in problem)


def test_notched_diagonal_fails(tmp_path):
    spiral = Spiral("octagon", n=2.25, w=10, s=5, d_in=60)
    cell = spiral_cell(spiral, "notched").cell
    layer, datatype = LAYERS["TopMetal2"]
    outer = geometry.octagon_chain_nm(spiral, 1)
    (x0, y0), (x1, y1) = outer[1], outer[2]
    cell.add(gdstk.Polygon([(x0, y0), (x1, y1), (x1 + 5, y1), (x0 + 5, y0)], layer=layer, datatype=datatype))
    with pytest.raises(MeasureError, match="cannot pair up"):
        measure(write(cell, tmp_path / "notched.gds"))


@pytest.mark.parametrize("shift", [-5, 5])
def test_cuts_one_step_off_fail(tmp_path, monkeypatch, shift):
    # Every cut one grid step in or out keeps w, s and d_in, so only the centreline shows it
    spiral = Spiral("octagon", n=3.25, w=10, s=5, d_in=100)
    cuts = geometry.corner_cuts_nm(spiral)
    with monkeypatch.context() as patch:
        patch.setattr(geometry, "corner_cuts_nm", lambda _: [cut + shift for cut in cuts])
        path = write_spiral_gds(spiral, tmp_path / "cuts.gds")
    problems = compare(spiral, measure(path))
    assert problems and all("on its centreline" in problem for problem in problems)


@pytest.mark.parametrize("shape, d_in", [("square", 60), ("octagon", 60)])
def test_mirrored_spiral_fails(tmp_path, shape, d_in):
    spiral = Spiral(shape, n=2.25, w=10, s=5, d_in=d_in)
    mirror = gdstk.Cell("mirror")
    mirror.add(gdstk.Reference(spiral_cell(spiral, "spiral").cell, x_reflection=True))
    mirror.flatten()
    problems = compare(spiral, measure(write(mirror, tmp_path / "mirror.gds")))
    assert problems == ["the spiral turns right, but the generator winds every spiral to the left"]


def test_stray_metal_beside_an_octagon_is_unexplained(tmp_path):
    spiral = Spiral("octagon", n=2.25, w=10, s=5, d_in=60)
    cell = spiral_cell(spiral, "stray").cell
    layer, datatype = LAYERS["TopMetal2"]
    cell.add(gdstk.rectangle((20000, 25000), (30000, 35000), layer=layer, datatype=datatype))
    problems = compare(spiral, measure(write(cell, tmp_path / "stray.gds")))
    assert problems == ["TopMetal2 from (20, 25) to (30, 35) um is off the spiral's path"]


def test_off_angle_edge_fails(tmp_path):
    spiral = Spiral("octagon", n=2.25, w=10, s=5, d_in=60)
    cell = spiral_cell(spiral, "skewed").cell
    layer, datatype = LAYERS["TopMetal2"]
    outer = geometry.octagon_chain_nm(spiral, 1)
    (x0, y0) = outer[3]
    cell.add(gdstk.Polygon([(x0, y0), (x0 + 3000, y0 + 1000), (x0, y0 + 1000)], layer=layer, datatype=datatype))
    with pytest.raises(MeasureError):
        measure(write(cell, tmp_path / "skewed.gds"))

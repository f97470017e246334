import pytest

from dubtank.inductor.geometry import GeometryError, Spiral, d_out_um, length_um, segment_lengths_nm
from dubtank.layout.spiral import (SpiralRuleError, check_request, ind_size_um, lead_lengths_um, spiral_cell,
                                   underpass_crossings)


def square(n=2, w=10, s=5, d_in=60):
    return Spiral("square", n=n, w=w, s=s, d_in=d_in)


@pytest.mark.parametrize("w, s, rule", [
    (1.995, 2, "TM2.a"),
    (2, 1.995, "TM2.b"),
    (5.005, 4.995, "TM2.bR"),
    (30, 4.995, "TM2.bR"),
])
def test_below_rule_is_refused_with_its_name(w, s, rule):
    with pytest.raises(SpiralRuleError, match=rule.replace(".", r"\.")):
        check_request(square(w=w, s=s))


@pytest.mark.parametrize("w, s", [(2, 2), (5, 2), (5.005, 5), (30, 5)])
def test_at_rule_is_accepted(w, s):
    check_request(square(w=w, s=s))


def test_width_above_slit_limit_is_refused():
    check_request(square(w=30, s=5, n=1))
    with pytest.raises(SpiralRuleError, match=r"Slt\.c"):
        check_request(square(w=30.005, s=5, n=1))


def test_ind_area_above_nofill_limit_is_refused():
    largest = square(n=4, w=30, s=5, d_in=75)
    assert ind_size_um(largest) == 400
    check_request(largest)
    with pytest.raises(SpiralRuleError, match="GFil.i"):
        check_request(square(n=4, w=30, s=5, d_in=75.005))


def test_inner_notch_below_spacing_is_refused():
    check_request(square(s=5, d_in=5))
    with pytest.raises(SpiralRuleError, match="TM2.b"):
        check_request(square(s=5, d_in=4.995))


@pytest.mark.parametrize("n", [0.75, 1.1, 2.3])
def test_turns_must_be_quarters_from_one(n):
    with pytest.raises(GeometryError, match="multiple of 0.25"):
        square(n=n)


@pytest.mark.parametrize("field", ["w", "s", "d_in"])
def test_off_grid_size_is_refused(field):
    with pytest.raises(GeometryError, match="grid"):
        square(**{field: 10.002})


@pytest.mark.parametrize("field", ["w", "s", "d_in"])
def test_negative_size_is_refused(field):
    with pytest.raises(GeometryError, match="positive"):
        square(**{field: -5})


@pytest.mark.parametrize("field", ["n", "w", "s", "d_in"])
@pytest.mark.parametrize("value", ["10", True, None, float("inf"), float("nan")])
def test_size_that_is_no_finite_number_is_refused(field, value):
    with pytest.raises(GeometryError, match=f"{field} = .* is not a finite number"):
        square(**{field: value})


def test_unknown_shape_is_refused():
    with pytest.raises(GeometryError, match="shape"):
        Spiral("circle", n=2, w=10, s=5, d_in=60)


def test_segment_lengths_by_hand():
    # d_in 60, w 10, s 5: the innermost pair is 70 um, then every pair one pitch (15 um) longer
    assert segment_lengths_nm(square(n=1.25)) == [70000, 70000, 85000, 85000, 100000]
    assert length_um(square(n=1.25)) == 410


def test_outer_diameter_by_hand():
    # Two turns: d_in + 2 n w + 2 (n - 1) s, plus one pitch across the spiral's step
    assert d_out_um(square(n=2, w=10, s=5, d_in=60)) == 60 + 4 * 10 + 2 * 5 + 15


def test_cell_has_ports_and_markers():
    cell = spiral_cell(square(), "ports").cell
    texts = {(label.text, label.layer, label.texttype) for label in cell.labels}
    assert {("LA", 134, 25), ("LB", 126, 25), ("VSS", 8, 25), ("LA", 27, 25), ("LB", 27, 25),
            ("inductor2", 63, 0)} <= texts
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    assert {(27, 0), (27, 2), (46, 21), (134, 23), (126, 23), (133, 0), (1, 0), (14, 0), (6, 0)} <= layers



# LEADS

@pytest.mark.parametrize("n", [4, 4.25, 4.5, 4.75])
@pytest.mark.parametrize("w", [10, 30])
def test_outer_lead_runs_past_the_ind_edge(n, w):
    # Half a width from the outer corner to the turns' edge, 10 um to the IND edge and a 2 um stub, in every direction
    outer, _ = lead_lengths_um(Spiral("square", n=n, w=w, s=5, d_in=75))
    assert outer == w / 2 + 12


def test_underpass_of_the_smallest_spiral():
    # Segment 3 ends 4 um below the pad centre (y = 1 um), so the turns end at y = -4 um, IND at -14 um and the stub
    # at -16 um. It crosses no turn.
    spiral = Spiral("square", n=1, w=2, s=2, d_in=2)
    assert lead_lengths_um(spiral) == (13, 17)
    assert underpass_crossings(spiral) == 0

import gdstk
import klayout.db as kdb
import pytest

from dubtank.layout.draw import DrawError, contact
from dubtank.layout.guard import RING_WIDTH_NM, box_around, guard_ring
from dubtank.layout.layers import LAYERS

INNER = (0, 0, 20000, 8000)


def region(shapes, layer):
    number, datatype = LAYERS[layer]
    found = kdb.Region()
    for shape in shapes:
        if isinstance(shape, gdstk.Polygon) and (shape.layer, shape.datatype) == (number, datatype):
            found.insert(kdb.Polygon([kdb.Point(round(x), round(y)) for x, y in shape.points]))
    return found.merged()


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_ring_is_closed_around_the_inner_box(layer):
    ring = region(guard_ring(INNER).shapes, layer)
    assert ring.count() == 1
    polygon = next(ring.each())
    assert polygon.holes() == 1
    assert (kdb.Region(polygon).holes() ^ kdb.Region(kdb.Box(*INNER))).is_empty()
    assert ring.bbox() == kdb.Box(-RING_WIDTH_NM, -RING_WIDTH_NM, 20000 + RING_WIDTH_NM, 8000 + RING_WIDTH_NM)


def test_implant_covers_the_ring_on_both_edges():
    shapes = guard_ring(INNER, implant_margin=100).shapes
    activ, implant = region(shapes, "Activ"), region(shapes, "pSD")
    assert (activ.sized(100) - implant).is_empty()
    assert (implant.holes() ^ kdb.Region(kdb.Box(100, 100, 19900, 7900))).is_empty()


def test_contacts_sit_inside_the_ring_at_the_rule():
    rule = contact()
    shapes = guard_ring(INNER).shapes
    activ, cuts = region(shapes, "Activ"), region(shapes, "Cont")
    assert (cuts.sized(rule.enclosure) - activ).is_empty()
    assert cuts.space_check(rule.space).is_empty()
    assert all(cut.bbox().width() == cut.bbox().height() == rule.size for cut in cuts.each())
    # every side holds a row; the longer sides hold more
    assert cuts.count() > 40
    for side in (kdb.Box(-600, -600, 20600, 0), kdb.Box(-600, 8000, 20600, 8600),
                 kdb.Box(-600, 0, 0, 8000), kdb.Box(20000, 0, 20600, 8000)):
        assert not (cuts & kdb.Region(side)).is_empty()


def test_port_is_a_labelled_pin_on_the_lower_side():
    ring = guard_ring(INNER)
    assert (ring.port.name, ring.port.layer, ring.port.direction) == ("VSS", "Metal1", "ground")
    assert (ring.port.x, ring.port.y, ring.port.width) == (10.0, -0.3, 0.6)
    labels = [shape for shape in ring.shapes if isinstance(shape, gdstk.Label)]
    assert [label.text for label in labels] == ["VSS"]


def test_implant_margin_just_below_the_rule_is_refused():
    guard_ring(INNER, implant_margin=30)
    with pytest.raises(DrawError, match=r"pSD\.c1"):
        guard_ring(INNER, implant_margin=25)


@pytest.mark.parametrize("inner", [(0, 0, 20002, 8000), (1, 0, 20000, 8000)])
def test_off_grid_ring_is_refused(inner):
    with pytest.raises(DrawError, match="grid"):
        guard_ring(inner)


def test_ring_smaller_than_its_pin_is_refused():
    guard_ring((0, 0, 1000, 1000))
    with pytest.raises(DrawError, match="smaller than its"):
        guard_ring((0, 0, 995, 5000))


def test_box_around_snaps_outward():
    shapes = [gdstk.rectangle((1, 2), (11, 13)), gdstk.rectangle((-7, 0), (3, 4))]
    assert box_around(shapes, 100) == (-110, -100, 115, 115)


def test_box_around_nothing_is_refused():
    with pytest.raises(DrawError, match="at least one shape"):
        box_around([], 100)


def test_pin_along_the_lower_side_stays_on_it():
    assert guard_ring(INNER, pin_x=500).port.x == 0.5
    assert guard_ring(INNER, pin_x=19500).port.x == 19.5
    for pin_x in (495, 19505):
        with pytest.raises(DrawError, match="off the lower side"):
            guard_ring(INNER, pin_x=pin_x)

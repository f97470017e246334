import pytest

from dubtank.kit import KitError
from dubtank.layout import draw
from dubtank.layout.draw import CutRule, DrawError, Port


def test_rules_come_from_the_kit():
    assert draw.topvia2() == CutRule("TopVia2", 900, 1060, 500, "TV2.a, TV2.b, TV2.c, TV2.d")
    assert draw.contact() == CutRule("Cont", 160, 180, 70, "Cnt.a, Cnt.b, Cnt.c, Cnt.b1", 200, 4)


def test_unknown_rule_name_fails():
    with pytest.raises(KitError, match="TV2.z"):
        draw.cut_rule("TopVia2", "TV2.a", "TV2.b", "TV2.z")
    with pytest.raises(DrawError, match="no enclosure rule"):
        draw.cut_rule("TopVia2", "TV2.a", "TV2.b")


# VIA ARRAYS

def test_via_array_by_hand():
    # A 10 um pad holds (10000 - 2 * 500 + 1060) // 1960 = 5 vias a side, 8740 nm across, so 630 nm from each edge
    boxes = draw.via_array(0, 0, 10000, 10000, draw.topvia2())
    assert len(boxes) == 25
    assert min(box[0] for box in boxes) == 630 and max(box[2] for box in boxes) == 9370
    assert boxes[1] == (630, 2590, 1530, 3490)


def test_rectangular_pad_counts_each_side():
    boxes = draw.via_array(100, 200, 10000, 2000, draw.topvia2())
    assert len(boxes) == 5
    assert {box[1] for box in boxes} == {200 + 550}
    assert boxes[0][0] == 100 + 630


def test_via_array_keeps_its_enclosure_at_the_smallest_pad():
    rule = draw.topvia2()
    smallest = rule.size + 2 * rule.enclosure
    (via,) = draw.via_array(0, 0, smallest, smallest, rule)
    assert via == (500, 500, 1400, 1400)
    with pytest.raises(DrawError, match="holds no TopVia2"):
        draw.via_array(0, 0, smallest - 5, smallest, rule)
    with pytest.raises(DrawError, match="holds no TopVia2"):
        draw.via_array(0, 0, smallest, smallest - 5, rule)


def spaces(boxes):
    """Column and row spaces in nm of an array of 160 nm cuts, and its column and row counts."""
    xs = sorted({box[0] for box in boxes})
    ys = sorted({box[1] for box in boxes})
    return ({b - a - 160 for a, b in zip(xs, xs[1:])}, {b - a - 160 for a, b in zip(ys, ys[1:])}, len(xs), len(ys))


def test_large_contact_array_spreads_its_columns():
    # 6 by 6 at Cnt.b would break Cnt.b1, so the columns take 200 nm and fit 5; the rows keep 180 nm
    assert spaces(draw.via_array(0, 0, 2000, 2000, draw.contact())) == ({200}, {180}, 5, 6)


def test_array_rule_starts_past_four_by_four():
    assert spaces(draw.via_array(0, 0, 1500, 1500, draw.contact())) == ({180}, {180}, 4, 4)
    assert spaces(draw.via_array(0, 0, 1840, 1500, draw.contact())) == ({180}, {180}, 5, 4)
    assert spaces(draw.via_array(0, 0, 1500, 1840, draw.contact())) == ({180}, {180}, 4, 5)
    assert spaces(draw.via_array(0, 0, 1700, 1700, draw.contact())) == ({200}, {180}, 4, 5)


# CONTACT ROWS AND TIES

def test_contact_column_by_hand():
    # 100 nm inset in a 360 nm strip, then one contact every 340 nm while 100 nm still fit at the top
    boxes = draw.contact_column(0, 0, 360, 1040, draw.contact())
    assert boxes == [(100, 100, 260, 260), (100, 440, 260, 600), (100, 780, 260, 940)]
    assert len(draw.contact_column(0, 0, 360, 1035, draw.contact())) == 2


def test_contact_column_below_its_enclosure_fails():
    rule = draw.contact()
    assert draw.contact_column(0, 0, rule.size + 2 * rule.enclosure, 1000, rule)
    with pytest.raises(DrawError, match="Cnt.c"):
        draw.contact_column(0, 0, rule.size + 2 * rule.enclosure - 10, 1000, rule)
    with pytest.raises(DrawError, match="holds no Cont"):
        draw.contact_column(0, 0, 360, 355, rule)


def test_contact_column_stays_on_the_grid():
    boxes = draw.contact_column(0, 0, 365, 1040, draw.contact())
    assert all(value % 5 == 0 for box in boxes for value in box)
    assert boxes[0] == (100, 100, 260, 260)


def test_substrate_tie_layers_and_port():
    shapes, port = draw.substrate_tie(1000, 0, 10000, 360, 100, draw.contact())
    layers = [(shape.layer, shape.datatype) for shape in shapes if hasattr(shape, "points")]
    assert layers.count((6, 0)) == 29
    assert {(1, 0), (14, 0), (8, 0), (8, 2)} <= set(layers)
    assert port == Port("VSS", "Metal1", 1.18, 5.0, 0.36, "ground")


def test_tie_shorter_than_its_pin_fails():
    draw.substrate_tie(0, 0, 1000, 360, 100, draw.contact())
    with pytest.raises(DrawError, match="shorter than its 1000 nm pin"):
        draw.substrate_tie(0, 0, 995, 360, 100, draw.contact())


def test_tie_implant_below_its_rule_fails():
    draw.substrate_tie(0, 0, 10000, 360, 30, draw.contact())
    with pytest.raises(DrawError, match="pSD.c1"):
        draw.substrate_tie(0, 0, 10000, 360, 25, draw.contact())


# PORTS

def test_port_needs_a_known_direction_a_pin_layer_and_a_width():
    Port("A", "Metal1", 0, 0, 1, "input")
    with pytest.raises(DrawError, match="direction"):
        Port("A", "Metal1", 0, 0, 1, "sideways")
    with pytest.raises(DrawError, match="no pin layer"):
        Port("A", "Activ", 0, 0, 1, "input")
    with pytest.raises(DrawError, match="must be positive"):
        Port("A", "Metal1", 0, 0, 0, "input")


def test_via1_and_via2_rules_come_from_the_table():
    assert (draw.via1().size, draw.via1().space, draw.via1().enclosure) == (190, 220, 10)
    assert (draw.via2().size, draw.via2().space, draw.via2().enclosure) == (190, 220, 50)
    # two columns of Via2 need 2 x 190 + 220 nm and the endcap on both sides
    assert len(draw.via_array(0, 0, 700, 1000, draw.via2())) == 4
    assert len(draw.via_array(0, 0, 695, 1000, draw.via2())) == 2

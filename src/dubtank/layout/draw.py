from dataclasses import dataclass, replace

import gdstk

from dubtank.inductor.geometry import GRID_NM
from dubtank.kit import drc_rule
from dubtank.layout.layers import LAYERS, pin_box

PORT_DIRECTIONS = ("inout", "input", "output", "supply", "ground")
TIE_PIN_NM = 1000


class DrawError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    """A labelled pin of a cell: its metal, centre and width in um, and its direction."""
    name: str
    layer: str
    x: float
    y: float
    width: float
    direction: str

    def __post_init__(self):
        if self.direction not in PORT_DIRECTIONS:
            raise DrawError(f"port {self.name}: direction {self.direction!r} is not one of "
                            f"{', '.join(PORT_DIRECTIONS)}")
        if f"{self.layer}.pin" not in LAYERS:
            raise DrawError(f"port {self.name}: {self.layer} has no pin layer")
        if self.width <= 0:
            raise DrawError(f"port {self.name}: width {self.width} um must be positive")


def port_pin(name, metal, pin, width, direction):
    """The pin shape and label of a port over box pin (x0, y0, x1, y1) in nm, and the port at its centre.

    width is the metal's width across the pin, in nm.
    """
    x0, y0, x1, y1 = pin
    return pin_box(metal, pin, name), Port(name, metal, (x0 + x1) / 2000, (y0 + y1) / 2000, width / 1000, direction)


@dataclass(frozen=True)
class Drawn:
    """What a generator returns: the gdstk cell and its ports, in the order of the schematic's pins."""
    cell: gdstk.Cell
    ports: tuple


@dataclass(frozen=True)
class CutRule:
    """A square cut (contact or via) with its size, space and least enclosure in nm, and the rules they came from.

    An array of more than array_count rows and columns needs array_space in one direction (Cnt.b1, V1.b1).
    """
    layer: str
    size: int
    space: int
    enclosure: int
    rules: str
    array_space: int = 0
    array_count: int = 0

    @property
    def pitch(self):
        return self.size + self.space


def _nm(rule):
    return round(drc_rule(rule) * 1000)


def cut_rule(layer, size_rule, space_rule, *enclosure_rules, array_rule=None):
    """A cut's rule from the kit's rule table, by rule name; the enclosure is the largest of those named.

    array_rule names the space in a large array, whose row count the table holds under the same name with _nr.
    """
    if not enclosure_rules:
        raise DrawError(f"{layer}: no enclosure rule named")
    names = (size_rule, space_rule) + enclosure_rules
    rule = CutRule(layer, _nm(size_rule), _nm(space_rule), max(_nm(name) for name in enclosure_rules), ", ".join(names))
    if array_rule is None:
        return rule
    return replace(rule, rules=f"{rule.rules}, {array_rule}", array_space=_nm(array_rule),
                   array_count=round(drc_rule(f"{array_rule}_nr")))


def topvia2():
    """TopVia2 in TopMetal1 and TopMetal2."""
    return cut_rule("TopVia2", "TV2.a", "TV2.b", "TV2.c", "TV2.d")


def contact():
    """Cont in Activ. Metal1's own enclosure, M1.c, is 0."""
    return cut_rule("Cont", "Cnt.a", "Cnt.b", "Cnt.c", array_rule="Cnt.b1")


def via1():
    """Via1 with the plain enclosures of Metal1 and Metal2; the endcap, V1.c1, is left to the caller."""
    return cut_rule("Via1", "V1.a", "V1.b", "V1.c", "Mn.c")


def via1_under(x0, y0, width, height):
    """Via1 cuts along a Metal1 pad of the kit's PCells, with Metal1's endcap (V1.c1) at both ends."""
    rule = via1()
    endcap = round(max(drc_rule("V1.c1"), drc_rule("Vn.c1")) * 1000) - rule.enclosure
    return via_array(x0 + endcap, y0, width - 2 * endcap, height, rule)


def via2():
    """Via2 in Metal2 and Metal3, with the endcap enclosure on every side."""
    return cut_rule("Via2", "Vn.a", "Vn.b", "Vn.c", "Vn.c1", "Mn.c")


def check_implant_margin(margin):
    """Refuse a pSD margin around a tie's Activ below pSD.c1, in nm."""
    least_margin = _nm("pSD.c1")
    if margin < least_margin:
        raise DrawError(f"pSD margin {margin} nm is below pSD.c1 ({least_margin} nm)")


def box(x0, y0, x1, y1):
    """A box in nm with its corners ordered and rounded to whole nm."""
    return (round(min(x0, x1)), round(min(y0, y1)), round(max(x0, x1)), round(max(y0, y1)))


def rect(corners, layer):
    """A rectangle on a layer by name, from a box (x0, y0, x1, y1) in nm."""
    x0, y0, x1, y1 = corners
    number, datatype = LAYERS[layer]
    return gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)


def via_array(x0, y0, width, height, rule):
    """Boxes in nm of the largest array of cuts that fits a width by height pad at (x0, y0) with the rule's enclosure.

    The array is centred on the pad, snapped down to the grid. Where the array rule applies, the columns take its
    space and the rows keep the plain one.
    """
    x_space = rule.space
    columns = _count(width, x_space, rule)
    rows = _count(height, rule.space, rule)
    if rule.array_count and columns > rule.array_count and rows > rule.array_count:
        x_space = rule.array_space
        columns = _count(width, x_space, rule)
    if columns < 1 or rows < 1:
        raise DrawError(f"a {width} by {height} nm pad holds no {rule.layer} ({rule.rules})")
    x_start = x0 + _centred(width, columns, x_space, rule)
    y_start = y0 + _centred(height, rows, rule.space, rule)
    boxes = []
    for column in range(columns):
        for row in range(rows):
            x = x_start + column * (rule.size + x_space)
            y = y_start + row * rule.pitch
            boxes.append((x, y, x + rule.size, y + rule.size))
    return boxes


def _count(length, space, rule):
    return (length - 2 * rule.enclosure + space) // (rule.size + space)


def _centred(length, count, space, rule):
    offset = (length - count * rule.size - (count - 1) * space) // 2
    return offset - offset % GRID_NM


def contact_column(x0, y0, width, length, rule):
    """Boxes in nm of a column of cuts in a width by length strip at (x0, y0), centred across it.

    The first cut sits as far from the strip's lower end as from its sides, and the column runs on at the rule's
    pitch while that inset still fits at the upper end.
    """
    inset = (width - rule.size) // 2
    inset -= inset % GRID_NM
    if inset < rule.enclosure:
        raise DrawError(f"a {width} nm strip leaves {inset} nm beside {rule.layer}, below {rule.enclosure} nm "
                        f"({rule.rules})")
    count = (length - 2 * inset - rule.size) // rule.pitch + 1
    if count < 1:
        raise DrawError(f"a {length} nm strip holds no {rule.layer} ({rule.rules})")
    boxes = []
    for index in range(count):
        y = y0 + inset + index * rule.pitch
        boxes.append((x0 + inset, y, x0 + inset + rule.size, y + rule.size))
    return boxes


def substrate_tie(x0, y0, length, width, implant_margin, rule, net="VSS"):
    """A vertical ptap strip, width by length in nm with its lower left Activ corner at (x0, y0).

    pSD covers the Activ by implant_margin nm. The Metal1 pin, 1 um long at the strip's middle, carries the net's
    label. Returns the shapes and the ground port.
    """
    check_implant_margin(implant_margin)
    length -= length % GRID_NM
    if length < TIE_PIN_NM:
        raise DrawError(f"a {length} nm tie is shorter than its {TIE_PIN_NM} nm pin")
    activ = (x0, y0, x0 + width, y0 + length)
    shapes = [
        rect(activ, "Activ"),
        rect((x0 - implant_margin, y0 - implant_margin, x0 + width + implant_margin, y0 + length + implant_margin),
             "pSD"),
        rect(activ, "Metal1"),
    ]
    shapes += [rect(cut, rule.layer) for cut in contact_column(x0, y0, width, length, rule)]
    middle = y0 + length // 2 - (length // 2) % GRID_NM
    pin, port = port_pin(net, "Metal1", (x0, middle - TIE_PIN_NM // 2, x0 + width, middle + TIE_PIN_NM // 2), width,
                         "ground")
    return shapes + pin, port

from dataclasses import dataclass

from dubtank.inductor.geometry import GRID_NM
from dubtank.layout.draw import TIE_PIN_NM, DrawError, check_implant_margin, contact, contact_column, port_pin, rect

RING_WIDTH_NM = 600
RING_IMPLANT_NM = 100  # pSD beyond the ring's Activ, both edges


@dataclass(frozen=True)
class Ring:
    """A drawn guard ring: its shapes, its ground port and the outer edge of its pSD in nm."""
    shapes: list
    port: object
    outer: tuple


def _snap_out(value, down):
    remainder = value % GRID_NM
    if not remainder:
        return value
    return value - remainder if down else value - remainder + GRID_NM


def box_around(shapes, gap):
    """The box in nm that lies gap nm outside the bounding box of gdstk shapes or references, snapped outward."""
    boxes = [shape.bounding_box() for shape in shapes]
    boxes = [each for each in boxes if each is not None]
    if not boxes:
        raise DrawError("a guard ring needs at least one shape to surround")
    x0 = min(low[0] for low, _ in boxes) - gap
    y0 = min(low[1] for low, _ in boxes) - gap
    x1 = max(high[0] for _, high in boxes) + gap
    y1 = max(high[1] for _, high in boxes) + gap
    return (_snap_out(round(x0), True), _snap_out(round(y0), True), _snap_out(round(x1), False),
            _snap_out(round(y1), False))


def guard_ring(inner, width=RING_WIDTH_NM, implant_margin=RING_IMPLANT_NM, net="VSS", pin_x=None):
    """A closed ptap ring whose Activ runs width nm wide outside the box inner (x0, y0, x1, y1) in nm.

    Activ, Metal1 and a row of Cont follow each side, and pSD covers the Activ by implant_margin nm on both edges.
    The ground port is a Metal1 pin on the lower side, centred at pin_x (nm, the side's middle by default).
    """
    check_implant_margin(implant_margin)
    x0, y0, x1, y1 = inner
    if any(value % GRID_NM for value in (x0, y0, x1, y1, width)):
        raise DrawError(f"guard ring {inner} of width {width} nm is off the {GRID_NM} nm grid")
    if x1 - x0 < TIE_PIN_NM or y1 - y0 < TIE_PIN_NM:
        raise DrawError(f"guard ring {inner} is smaller than its {TIE_PIN_NM} nm pin")

    # lower and upper sides run the full width; the left and right sides fit between them
    sides = [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]
    rule = contact()
    shapes = []
    for index, side in enumerate(sides):
        shapes += [rect(side, "Activ"), rect(side, "Metal1")]
        left, bottom, right, top = side
        if index < 2:
            cuts = contact_column(bottom, left, top - bottom, right - left, rule)
            cuts = [(low_y, low_x, high_y, high_x) for low_x, low_y, high_x, high_y in cuts]
        else:
            cuts = contact_column(left, bottom, right - left, top - bottom, rule)
        shapes += [rect(cut, rule.layer) for cut in cuts]

    margin = implant_margin
    implant = [
        (x0 - width - margin, y0 - width - margin, x1 + width + margin, y0 + margin),
        (x0 - width - margin, y1 - margin, x1 + width + margin, y1 + width + margin),
        (x0 - width - margin, y0 + margin, x0 + margin, y1 - margin),
        (x1 - margin, y0 + margin, x1 + width + margin, y1 - margin),
    ]
    shapes += [rect(side, "pSD") for side in implant]

    middle = (x0 + x1) // 2 if pin_x is None else pin_x
    middle -= middle % GRID_NM
    if not x0 + TIE_PIN_NM // 2 <= middle <= x1 - TIE_PIN_NM // 2:
        raise DrawError(f"guard ring pin at x = {middle} nm lies off the lower side of {inner}")
    pin, port = port_pin(net, "Metal1", (middle - TIE_PIN_NM // 2, y0 - width, middle + TIE_PIN_NM // 2, y0), width,
                         "ground")
    outer = (x0 - width - margin, y0 - width - margin, x1 + width + margin, y1 + width + margin)
    return Ring(shapes + pin, port, outer)

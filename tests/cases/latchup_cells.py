import math
import random
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from dubtank.layout.layers import LAYERS

IMPLANT = 0.1  # pSD beyond a tie's Activ
CUT = 0.16


@dataclass(frozen=True)
class Case:
    cell: gdstk.Cell
    expected: tuple = ()  # (N+ box, distance in um or None without a tie) of every violation
    worst: float | None = None  # greatest distance of a cell that passes, None without N+


def write(path, *cells):
    lib = gdstk.Library(unit=1e-9, precision=1e-9)
    lib.add(*cells)
    lib.write_gds(str(path))
    return path


def _nm(value_um):
    return round(value_um * 1000)


def rect(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    return gdstk.rectangle((_nm(x0), _nm(y0)), (_nm(x1), _nm(y1)), layer=number, datatype=datatype)


def tie(x0, y0, x1, y1, skip=()):
    """A substrate tie: Activ in pSD with a Cont and Metal1 at its middle, leaving out the layers in skip."""
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    shapes = {
        "Activ": rect("Activ", x0, y0, x1, y1),
        "pSD": rect("pSD", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT),
        "Cont": rect("Cont", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2),
        "Metal1": rect("Metal1", cx - CUT, cy - CUT, cx + CUT, cy + CUT),
    }
    return [shape for layer, shape in shapes.items() if layer not in skip]


def nplus(x0, y0, x1, y1):
    return rect("Activ", x0, y0, x1, y1)


def cell(name, *shapes):
    drawn = gdstk.Cell(name)
    drawn.add(*shapes)
    return drawn


# DRAWN CASES
# Sizes in um, on a 1 nm grid. Each reach is the farthest point of the N+ from its tie, set so that the boundary
# cases land 5 nm either side of the 20 um limit.

def edge(name, reach):
    """The far edge of an N+ box parallel to the tie's edge."""
    return cell(name, *tie(0, 0, 2, 10), nplus(2.5, 0, 2 + reach, 10))


def corner(name, reach):
    """The far corner of an N+ box seen from a tie's corner along a 3-4-5 slope, where octagonal sizing is worst."""
    return cell(name, *tie(-2, -2, 0, 0), nplus(0.5, 0.5, reach * 0.6, reach * 0.8))


def ridge(name, reach):
    """An N+ bar between two ties, farthest from both at the middle of its far edge, not at a vertex."""
    half, height = reach * 0.6, reach * 0.8
    return cell(name, *tie(-half - 3, -3, -half, 0), *tie(half, -3, half + 3, 0), nplus(-half, 0.5, half, height))


def centre(name, reach):
    """An N+ box among four ties at its corners, farthest from all at its centre."""
    x, y = reach * 0.6, reach * 0.8
    ties = []
    for sx in (-1, 1):
        for sy in (-1, 1):
            x0, x1 = sorted((sx * x, sx * (x + 2)))
            y0, y1 = sorted((sy * y, sy * (y + 2)))
            ties += tie(x0, y0, x1, y1)
    return cell(name, *ties, nplus(-x + 1, -y + 1, x - 1, y - 1))


def pair(name, left, right):
    """Two N+ boxes either side of one tie, reaching left and right from its edges."""
    return cell(name, *tie(-1, -5, 1, 5), nplus(-1 - left, -5, -1.5, 5), nplus(1.5, -5, 1 + right, 5))


def digisub_cut(name):
    """A tie whose Activ runs into DigiSub, where the kit's rim of no PWell parts it from its Cont, beside N+."""
    number, datatype = LAYERS["DigiSub"]
    return cell(name, rect("Activ", 0, 0, 30, 2), rect("pSD", -IMPLANT, -IMPLANT, 30 + IMPLANT, 2 + IMPLANT),
                rect("Cont", 0.5, 0.5, 0.5 + CUT, 0.5 + CUT), rect("Metal1", 0.4, 0.4, 0.8, 0.8),
                nplus(0, 3, 30, 5), gdstk.rectangle((_nm(10), _nm(-5)), (_nm(40), _nm(10)), layer=number,
                                                    datatype=datatype))


def nested(name, reach):
    """The drawing of edge in a child cell, placed turned by a quarter turn."""
    child = edge(f"{name}_child", reach)
    return cell(name, gdstk.Reference(child, (_nm(50), 0), rotation=math.pi / 2)), child


def cases():
    table = {}

    # LIMIT, EACH WAY OF REACHING IT
    for shape in (edge, corner, ridge, centre):
        table[f"{shape.__name__}_19995"] = Case(shape(f"{shape.__name__}_19995", 19.995), worst=19.995)
    table["edge_20005"] = Case(edge("edge_20005", 20.005), (((2.5, 0, 22.005, 10), 20.005),))
    table["corner_20005"] = Case(corner("corner_20005", 20.005), (((0.5, 0.5, 12.003, 16.004), 20.005),))
    table["ridge_20005"] = Case(ridge("ridge_20005", 20.005), (((-12.003, 0.5, 12.003, 16.004), 20.005),))
    table["centre_20005"] = Case(centre("centre_20005", 20.005), (((-11.003, -15.004, 11.003, 15.004), 20.005),))
    table["edge_20000"] = Case(edge("edge_20000", 20), worst=20)

    # TWO N+ BOXES, BOTH ORDERS
    left_box, right_box = (-24, -5, -1.5, 5), (1.5, -5, 24, 5)
    table["pair_23_21"] = Case(pair("pair_23_21", 23, 21), ((left_box, 23), ((1.5, -5, 22, 5), 21)))
    table["pair_21_23"] = Case(pair("pair_21_23", 21, 23), (((-22, -5, -1.5, 5), 21), (right_box, 23)))
    table["pair_23_18"] = Case(pair("pair_23_18", 23, 18), ((left_box, 23),))
    table["pair_18_23"] = Case(pair("pair_18_23", 18, 23), ((right_box, 23),))
    table["pair_18_15"] = Case(pair("pair_18_15", 18, 15), worst=18)
    table["pair_15_18"] = Case(pair("pair_15_18", 15, 18), worst=18)

    # LAYERS MISSING OR ELSEWHERE
    box = (2.5, 0, 10, 10)
    table["no_tie"] = Case(cell("no_tie", nplus(*box)), ((box, None),))
    table["no_psd"] = Case(cell("no_psd", *tie(0, 0, 2, 10, skip=("pSD",)), nplus(*box)), (((0, 0, 2, 10), None),
                                                                                           (box, None)))
    table["no_cont"] = Case(cell("no_cont", *tie(0, 0, 2, 10, skip=("Cont",)), nplus(*box)), ((box, None),))
    table["tie_in_nwell"] = Case(cell("tie_in_nwell", *tie(0, 0, 2, 10), rect("NWell", -1, -1, 2.2, 11),
                                      nplus(*box)), ((box, None),))
    table["no_activ"] = Case(cell("no_activ", *tie(0, 0, 2, 10, skip=("Activ",))))
    table["tie_only"] = Case(cell("tie_only", *tie(0, 0, 2, 10)))
    table["nplus_in_nwell"] = Case(cell("nplus_in_nwell", nplus(*box), rect("NWell", 2, -1, 11, 11)))
    table["nplus_in_pwell_block"] = Case(cell("nplus_in_pwell_block", nplus(*box),
                                              rect("PWell.block", 2, -1, 11, 11)))
    table["nplus_under_nsd_block"] = Case(cell("nplus_under_nsd_block", nplus(*box),
                                               rect("nSD.block", 2, -1, 11, 11)))
    table["empty"] = Case(cell("empty", rect("Metal1", 0, 0, 10, 10)))

    # The part of the tie past the rim keeps no Cont, so the far end of the N+ is 20 um along and 3 um up from it
    table["digisub_cut"] = Case(digisub_cut("digisub_cut"), (((10.001, 3, 30, 5), 20.2237),))
    return table


def nested_cases():
    """Cases whose cell places a child, as (top, child, expected)."""
    top, child = nested("nested_20005", 20.005)
    return {"nested_20005": (top, child, (((40, 2.5, 50, 22.005), 20.005),))}


# FILES THAT CANNOT BE CHECKED

def garbled(path):
    path.write_bytes(random.Random(13).randbytes(4096))
    return path


def truncated(path):
    whole = write(path, edge("truncated", 10)).read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    return path


def no_cell(path):
    return write(path)


def two_tops(path):
    return write(path, edge("first", 10), edge("second", 10))


def main(argv):
    out = Path(argv[0] if argv else "build/latchup_cells")
    out.mkdir(parents=True, exist_ok=True)
    for name, case in cases().items():
        write(out / f"{name}.gds", case.cell)
        found = ", ".join("no tie" if distance is None else f"{distance:g} um" for _, distance in case.expected)
        print(f"{name}: {found or 'passes'}")
    for name, (top, child, expected) in nested_cases().items():
        write(out / f"{name}.gds", top, child)
        print(f"{name}: {', '.join(f'{distance:g} um' for _, distance in expected)}")


if __name__ == "__main__":
    main(sys.argv[1:])

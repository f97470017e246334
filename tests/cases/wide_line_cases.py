import random
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from dubtank.layout.layers import LAYERS

METALN = ("Metal2", "Metal3", "Metal4", "Metal5")


@dataclass(frozen=True)
class Case:
    cell: gdstk.Cell
    expected: tuple = ()  # (rule, layer, space in um) of every violation


def write(path, *cells, precision=1e-9):
    lib = gdstk.Library(unit=1e-9, precision=precision)
    lib.add(*cells)
    lib.write_gds(str(path))
    return path


def _nm(value_um):
    return round(value_um * 1000)


def _rect(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    return gdstk.rectangle((_nm(x0), _nm(y0)), (_nm(x1), _nm(y1)), layer=number, datatype=datatype)


# DRAWN CASES
# Sizes are in um unless the name says nm.

def lines(name, layer, left, space, right, run, right_run=None):
    """Two vertical lines that start at y = 0, with widths left and right, space between them and run long.

    The right line is right_run long when that is given.
    """
    cell = gdstk.Cell(name)
    cell.add(_rect(layer, 0, 0, left, run))
    cell.add(_rect(layer, left + space, 0, left + space + right, run if right_run is None else right_run))
    return cell


def diagonal(name, gap_nm, width_nm=10000, length_nm=100000):
    """Two TopMetal2 strips at 45 degrees, width and gap taken along x, so each is the true size times sqrt 2."""
    number, datatype = LAYERS["TopMetal2"]
    cell = gdstk.Cell(name)
    for offset in (0, width_nm + gap_nm):
        cell.add(gdstk.Polygon([(0, offset), (length_nm, length_nm + offset),
                                (length_nm, length_nm + offset + width_nm), (0, offset + width_nm)],
                               layer=number, datatype=datatype))
    return cell


def turns(name, width=10, space=4, run=60):
    """Two TopMetal2 turns joined at the bottom as one polygon, like neighbouring turns of a spiral, inside IND."""
    cell = gdstk.Cell(name)
    shapes = [_rect("TopMetal2", 0, 0, width, run + width),
              _rect("TopMetal2", width + space, 0, 2 * width + space, run + width),
              _rect("TopMetal2", 0, 0, 2 * width + space, width)]
    number, datatype = LAYERS["TopMetal2"]
    cell.add(*gdstk.boolean(shapes, [], "or", layer=number, datatype=datatype))
    return inside_ind(cell)


def jogged(name, layer, width, space, run, jog=0.005, on_wide=True):
    """A wide line beside a narrow one whose facing edge steps away by jog halfway up, so no edge alone is run long.

    The jog is on the wide line's edge, or on the narrow line's when on_wide is false.
    """
    cell = gdstk.Cell(name)
    narrow = 2 * space
    step = jog if on_wide else 0
    cell.add(_rect(layer, 0, 0, width, run / 2), _rect(layer, 0, run / 2, width - step, run))
    left = width + space
    step = 0 if on_wide else jog
    cell.add(_rect(layer, left, 0, left + narrow, run / 2), _rect(layer, left + step, run / 2, left + narrow, run))
    return cell


def inside_ind(cell, margin=10):
    (x0, y0), (x1, y1) = cell.bounding_box()
    cell.add(_rect("IND", x0 / 1000 - margin, y0 / 1000 - margin, x1 / 1000 + margin, y1 / 1000 + margin))
    return cell


def ind_only(name):
    cell = gdstk.Cell(name)
    cell.add(_rect("IND", 0, 0, 50, 50))
    return cell


def metal_number(layer):
    return layer.removeprefix("Metal")


def cases():
    table = {}

    # TOPMETAL2, TM2.bR
    tm2 = "TopMetal2"
    fail = (("TM2.bR", tm2, 4.995),)
    table["tm2_width_5000"] = Case(lines("tm2_width_5000", tm2, 5, 4.995, 5, 100))
    table["tm2_width_5005"] = Case(lines("tm2_width_5005", tm2, 5.005, 4.995, 5.005, 100), fail)
    table["tm2_run_50000"] = Case(lines("tm2_run_50000", tm2, 10, 4.995, 10, 100, 50))
    table["tm2_run_50005"] = Case(lines("tm2_run_50005", tm2, 10, 4.995, 10, 100, 50.005), fail)
    table["tm2_space_5000"] = Case(lines("tm2_space_5000", tm2, 10, 5, 10, 100))
    table["tm2_space_4995"] = Case(lines("tm2_space_4995", tm2, 10, 4.995, 10, 100), fail)
    table["tm2_wide_left"] = Case(lines("tm2_wide_left", tm2, 10, 4.995, 2, 100), fail)
    table["tm2_wide_right"] = Case(lines("tm2_wide_right", tm2, 2, 4.995, 10, 100), fail)
    table["tm2_narrow_pair"] = Case(lines("tm2_narrow_pair", tm2, 2, 4.995, 2, 100))
    table["tm2_in_ind"] = Case(inside_ind(lines("tm2_in_ind", tm2, 10, 4.995, 10, 100)), fail)
    table["tm2_turns"] = Case(turns("tm2_turns"), (("TM2.bR", tm2, 4.0),))
    table["tm2_jog_wide"] = Case(jogged("tm2_jog_wide", tm2, 10, 4, 100), (("TM2.bR", tm2, 4.0),))
    table["tm2_jog_narrow"] = Case(jogged("tm2_jog_narrow", tm2, 10, 4, 100, on_wide=False), (("TM2.bR", tm2, 4.0),))
    table["tm2_jog_in_ind"] = Case(inside_ind(jogged("tm2_jog_in_ind", tm2, 10, 4, 100)), (("TM2.bR", tm2, 4.0),))
    table["tm2_jog_short"] = Case(jogged("tm2_jog_short", tm2, 10, 4, 50))

    # On the 5 nm grid a 45-degree space is a multiple of 5 nm / sqrt 2, so 7075 nm along x (5.0028 um) is the
    # nearest space at or above 5 um and 7070 nm (4.9992 um) the nearest below.
    table["tm2_diagonal_5003"] = Case(diagonal("tm2_diagonal_5003", 7075))
    table["tm2_diagonal_4999"] = Case(diagonal("tm2_diagonal_4999", 7070), (("TM2.bR", tm2, 4.9992),))

    # METAL1, M1.e
    m1 = "Metal1"
    fail = (("M1.e", m1, 0.215),)
    table["m1_width_0300"] = Case(lines("m1_width_0300", m1, 0.3, 0.215, 0.3, 2))
    table["m1_width_0305"] = Case(lines("m1_width_0305", m1, 0.305, 0.215, 0.305, 2), fail)
    table["m1_run_1000"] = Case(lines("m1_run_1000", m1, 0.5, 0.215, 0.5, 2, 1))
    table["m1_run_1005"] = Case(lines("m1_run_1005", m1, 0.5, 0.215, 0.5, 2, 1.005), fail)
    table["m1_space_0220"] = Case(lines("m1_space_0220", m1, 0.5, 0.22, 0.5, 2))
    table["m1_space_0215"] = Case(lines("m1_space_0215", m1, 0.5, 0.215, 0.5, 2), fail)
    table["m1_wide_left"] = Case(lines("m1_wide_left", m1, 0.5, 0.215, 0.2, 2), fail)
    table["m1_wide_right"] = Case(lines("m1_wide_right", m1, 0.2, 0.215, 0.5, 2), fail)
    table["m1_narrow_pair"] = Case(lines("m1_narrow_pair", m1, 0.2, 0.215, 0.2, 2))
    table["m1_jog"] = Case(jogged("m1_jog", m1, 0.5, 0.2, 2), (("M1.e", m1, 0.2),))

    # METAL2 TO METAL5, Mn.e
    for layer in METALN:
        prefix = f"m{metal_number(layer)}"
        fail = ((f"M{metal_number(layer)}.e", layer, 0.235),)
        table[f"{prefix}_width_0390"] = Case(lines(f"{prefix}_width_0390", layer, 0.39, 0.235, 0.39, 2))
        table[f"{prefix}_width_0395"] = Case(lines(f"{prefix}_width_0395", layer, 0.395, 0.235, 0.395, 2), fail)
        table[f"{prefix}_run_1000"] = Case(lines(f"{prefix}_run_1000", layer, 0.5, 0.235, 0.5, 2, 1))
        table[f"{prefix}_run_1005"] = Case(lines(f"{prefix}_run_1005", layer, 0.5, 0.235, 0.5, 2, 1.005), fail)
        table[f"{prefix}_space_0240"] = Case(lines(f"{prefix}_space_0240", layer, 0.5, 0.24, 0.5, 2))
        table[f"{prefix}_space_0235"] = Case(lines(f"{prefix}_space_0235", layer, 0.5, 0.235, 0.5, 2), fail)
        table[f"{prefix}_wide_left"] = Case(lines(f"{prefix}_wide_left", layer, 0.5, 0.235, 0.2, 2), fail)
        table[f"{prefix}_wide_right"] = Case(lines(f"{prefix}_wide_right", layer, 0.2, 0.235, 0.5, 2), fail)
        table[f"{prefix}_narrow_pair"] = Case(lines(f"{prefix}_narrow_pair", layer, 0.2, 0.235, 0.2, 2))

    # METAL1 TO METAL5, M1.f AND Mn.f
    for layer in (m1, *METALN):
        prefix = f"m{metal_number(layer)}_tier"
        fail = ((f"M{metal_number(layer)}.f", layer, 0.595),)
        table[f"{prefix}_width_10000"] = Case(lines(f"{prefix}_width_10000", layer, 10, 0.595, 10, 20))
        table[f"{prefix}_width_10005"] = Case(lines(f"{prefix}_width_10005", layer, 10.005, 0.595, 10.005, 20),
                                              fail)
        table[f"{prefix}_run_10000"] = Case(lines(f"{prefix}_run_10000", layer, 12, 0.595, 12, 20, 10))
        table[f"{prefix}_run_10005"] = Case(lines(f"{prefix}_run_10005", layer, 12, 0.595, 12, 20, 10.005), fail)
        table[f"{prefix}_space_0600"] = Case(lines(f"{prefix}_space_0600", layer, 12, 0.6, 12, 20))

    table["empty"] = Case(ind_only("empty"))
    return table


# FILES THAT CANNOT BE CHECKED

def garbled(path):
    path.write_bytes(random.Random(13).randbytes(4096))
    return path


def truncated(path):
    whole = write(path, lines("truncated", "TopMetal2", 10, 5, 10, 100)).read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    return path


def two_tops(path):
    return write(path, lines("first", "TopMetal2", 10, 5, 10, 100), lines("second", "TopMetal2", 10, 5, 10, 100))


def half_nm_unit(path):
    return write(path, lines("half_nm", "TopMetal2", 10, 5, 10, 100), precision=5e-10)


def main(argv):
    out = Path(argv[0] if argv else "build/wide_line_cases")
    out.mkdir(parents=True, exist_ok=True)
    for name, case in cases().items():
        write(out / f"{name}.gds", case.cell)
        verdict = ", ".join(f"{rule} {layer} {space:g} um" for rule, layer, space in case.expected) or "passes"
        print(f"{name}: {verdict}")


if __name__ == "__main__":
    main(sys.argv[1:])

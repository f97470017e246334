import math
import random
import sys
from pathlib import Path

import gdstk

from dubtank.layout.layers import LAYERS
from dubtank.rules.guard_ring import Device, Group

# Sizes in nm
DEVICE_NM = 2000
PITCH_NM = 4000
GAP_NM = 1000  # device to the ring's inner edge
WIDTH_NM = 600
IMPLANT_NM = 100
CUT_NM = 160
CUT_PITCH_NM = 500


def write(path, *cells):
    lib = gdstk.Library(unit=1e-9, precision=1e-9)
    lib.add(*cells)
    lib.write_gds(str(path))
    return path


def rect(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    return gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)


def device(substrate_ring=False):
    """A made-up device "dev": one Activ box, and with substrate_ring the npn13G2's kind of Activ and pSD ring.

    That ring comes with a Metal1 pad and its Cont in the middle, as the kit's device has, but none on the ring.
    """
    cell = gdstk.Cell("dev")
    cell.add(rect("Activ", 0, 0, DEVICE_NM, DEVICE_NM))
    if substrate_ring:
        cell.add(*frame("Activ", (-400, -400, DEVICE_NM + 400, DEVICE_NM + 400), 300))
        cell.add(*frame("pSD", (-300, -300, DEVICE_NM + 300, DEVICE_NM + 300), 500))
        cell.add(rect("Metal1", 500, 500, 1500, 1500), rect("Cont", 920, 920, 1080, 1080))
    return cell


def frame(layer, inner, width, slit=0, open_side=None):
    """Four sides of width nm outside the box inner; the right side is cut by a slit nm high at its middle.

    open_side "corner" shortens the lower side, so it meets the right side only at a corner.
    """
    x0, y0, x1, y1 = inner
    lower = (x0 - width, y0 - width, x1 + width, y0)
    if open_side == "corner":
        lower = (x0 - width, y0 - width, x1, y0)
        right = [(x1, y0, x1 + width, y1 + width)]
    else:
        right = [(x1, y0, x1 + width, y1)]
    if slit:
        middle = (y0 + y1) // 2
        right = [(x1, y0, x1 + width, middle), (x1, middle + slit, x1 + width, y1)]
    sides = [lower, (x0 - width, y1, x1 + width, y1 + width), (x0 - width, y0, x0, y1)] + right
    return [rect(layer, *side) for side in sides]


def cuts(inner, sides=4):
    """A row of Cont along the middle of a ring's sides, the first sides of right, left, upper and lower."""
    x0, y0, x1, y1 = inner
    half = CUT_NM // 2
    shapes = []
    middles = [(x1 + WIDTH_NM // 2, None, False), (x0 - WIDTH_NM // 2, None, False),
               (None, y1 + WIDTH_NM // 2, True), (None, y0 - WIDTH_NM // 2, True)]
    for x, y, along_x in middles[:sides]:
        low, high = (x0, x1) if along_x else (y0, y1)
        for step in range(low + CUT_PITCH_NM, high - CUT_PITCH_NM, CUT_PITCH_NM):
            cx, cy = (step, y) if along_x else (x, step)
            shapes.append(rect("Cont", cx - half, cy - half, cx + half, cy + half))
    return shapes


def ring(inner, slit=0, skip=(), cont_sides=4, open_side=None, band=None):
    """A tie ring of Activ, Metal1, pSD and Cont outside the box inner, leaving out the layers in skip.

    With band, pSD covers only a band that many nm wide along the middle of the Activ.
    """
    x0, y0, x1, y1 = inner
    shapes = []
    for layer in ("Activ", "Metal1"):
        if layer not in skip:
            shapes += frame(layer, inner, WIDTH_NM, slit, open_side)
    if "pSD" not in skip:
        margin = -IMPLANT_NM if band is None else (WIDTH_NM - band) // 2
        shapes += frame("pSD", (x0 - margin, y0 - margin, x1 + margin, y1 + margin), WIDTH_NM - 2 * margin)
    if "Cont" not in skip:
        shapes += cuts(inner, cont_sides)
    return shapes


def around(indices):
    """The inner box of a ring around the devices of a row at these indices, which must be neighbours."""
    return (min(indices) * PITCH_NM - GAP_NM, -GAP_NM, max(indices) * PITCH_NM + DEVICE_NM + GAP_NM,
            DEVICE_NM + GAP_NM)


def row(name, count, ringed=None, substrate_ring=False, nwell=False, array=False, **options):
    """A cell of count devices along x, with a ring around the devices at the indices ringed (all by default).

    With array the devices are one array reference. Returns the cell, its device cell and the group of every device.
    """
    dev = device(substrate_ring)
    cell = gdstk.Cell(name)
    if array:
        cell.add(gdstk.Reference(dev, (0, 0), columns=count, rows=1, spacing=(PITCH_NM, 0)))
    else:
        cell.add(*[gdstk.Reference(dev, (index * PITCH_NM, 0)) for index in range(count)])
    ringed = range(count) if ringed is None else ringed
    if ringed:
        inner = around(ringed)
        cell.add(*ring(inner, **options))
        if nwell:
            x0, y0, x1, y1 = inner
            cell.add(rect("NWell", x0 - 2000, y0 - 2000, x1 + 2000, y1 + 2000))
    return cell, dev, group("all", range(count))


def group(name, indices, cell="dev"):
    return Group(name, tuple(Device(cell, index * PITCH_NM / 1000, 0.0) for index in indices))


def nested(name, quarter_turns, origin):
    """The ringed row of three in a cell "block" that the top cell places turned by quarter_turns at origin (nm).

    Returns the top cell, the block, the device cell and the group in the top cell's coordinates.
    """
    block, dev, _ = row("block", 3)
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(block, origin, rotation=quarter_turns * math.pi / 2))
    devices = []
    for index in range(3):
        x, y = index * PITCH_NM, 0
        for _ in range(quarter_turns % 4):
            x, y = -y, x
        devices.append(Device("dev", (x + origin[0]) / 1000, (y + origin[1]) / 1000))
    return top, block, dev, Group("all", tuple(devices))


# FILES THAT CANNOT BE CHECKED

def garbled(path):
    path.write_bytes(random.Random(13).randbytes(4096))
    return path


def truncated(path):
    cell, dev, _ = row("truncated", 2)
    whole = write(path, cell, dev).read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    return path


def main(argv):
    out = Path(argv[0] if argv else "build/guard_ring_cells")
    out.mkdir(parents=True, exist_ok=True)
    for name, options in {
        "closed": {},
        "slit_5nm": {"slit": 5},
        "corner_only": {"open_side": "corner"},
        "no_cont": {"skip": ("Cont",), "substrate_ring": True},
        "one_side_cont": {"cont_sides": 1},
        "nwell": {"nwell": True},
        "pSD_band": {"band": 200},
    }.items():
        cell, dev, _ = row(name, 3, **options)
        print(f"{name}: {write(out / f'{name}.gds', cell, dev)}")


if __name__ == "__main__":
    main(sys.argv[1:])

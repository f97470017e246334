import argparse
import sys
from dataclasses import dataclass

import klayout.db as kdb

from dubtank.inductor.geometry import GRID_NM
from dubtank.layout import gds
from dubtank.layout.layers import LAYERS

NEEDED = ("Activ", "pSD", "Metal1", "Cont")
MATCH_NM = GRID_NM / 2  # a reference origin within half a grid step is the named device
TIE_REACH_NM = 2000  # every part of a ring within this of a Cont, so that no side is left untied


class GuardRingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """A placed device: the name of its cell and the origin of its reference in the top cell, in um."""
    cell: str
    x: float
    y: float

    def __str__(self):
        return f"{self.cell} at ({self.x:g}, {self.y:g})"


@dataclass(frozen=True)
class Group:
    """Devices that one closed ring must surround."""
    name: str
    devices: tuple


@dataclass(frozen=True)
class Verdict:
    group: str
    passed: bool
    reason: str  # one line that names the group

    def __str__(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.reason}"


def load(path):
    return gds.load(path, GuardRingError)


def _layer(layout, cell, name, path):
    index = layout.find_layer(*LAYERS[name])
    region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    if region.is_empty() and name in NEEDED:
        number, datatype = LAYERS[name]
        raise GuardRingError(f"{path}: no {name} ({number}/{datatype}) shapes")
    return region


def ring_material(layout, cell, path=""):
    """The merged rings of Activ under Metal1 outside NWell, nBuLay and nSD over a cell's hierarchy, with its pSD and
    its Cont."""
    activ, psd, metal1, cont = (_layer(layout, cell, name, path) for name in NEEDED)
    wells = _layer(layout, cell, "NWell", path) + _layer(layout, cell, "nBuLay", path) + _layer(layout, cell, "nSD",
                                                                                                path)

    # A ring closed only at a kissing corner is open, so such corners are kept apart
    rings = ((activ & metal1) - wells).merged(True, 0)
    return rings, psd, cont


def _flaw(ring, psd, cont):
    """Why a closed ring is no tie ring, or None."""
    if not (ring - psd).is_empty():
        return "is not wholly in pSD"
    if ring.interacting(cont.inside(ring)).is_empty():
        return "carries no Cont"
    bare = ring - cont.inside(ring).sized(TIE_REACH_NM)
    if not bare.is_empty():
        centre = bare.bbox().center()
        return f"has Metal1 more than {TIE_REACH_NM / 1000:g} um from any Cont at ({centre.x / 1000:g}, " \
               f"{centre.y / 1000:g})"
    return None


def _holes(rings, psd, cont):
    """Every hole of every ring polygon, as a region, with the flaw of its ring or None."""
    holes = []
    for polygon in rings.each():
        flaw = _flaw(kdb.Region(polygon), psd, cont)
        for index in range(polygon.holes()):
            holes.append((kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index)))), flaw))
    return holes


def placements(layout, cell):
    """Every placed cell anywhere below cell, as (cell name, origin, box) in the top cell's units."""
    found = []
    iterator = kdb.RecursiveInstanceIterator(layout, cell)
    while not iterator.at_end():
        transform = iterator.trans() * iterator.inst_trans()
        child = iterator.inst_cell()
        box = child.bbox()
        if box.empty():
            # An empty cell still has to sit inside the ring, so it stands as a point at its origin
            box = kdb.Box(0, 0, 1, 1)
        found.append((child.name, transform.disp, transform * box))
        iterator.next()
    return found


def _find(device, placed):
    x_nm, y_nm = device.x * 1000, device.y * 1000
    for name, origin, box in placed:
        if name == device.cell and abs(origin.x - x_nm) <= MATCH_NM and abs(origin.y - y_nm) <= MATCH_NM:
            return box
    return None


def judge(group, placed, holes, others=()):
    """The verdict on one group, from the placements and ring holes of its cell.

    others holds (group name, device, box) of every other group's devices, none of which may share the group's own
    ring, the innermost sound ring around all of it.
    """
    boxes = []
    for device in group.devices:
        box = _find(device, placed)
        if box is None:
            return Verdict(group.name, False, f"group {group.name}: {device} is not placed in the layout")
        boxes.append(box)

    # The sound ring whose hole holds the most devices is the one a failure is reported against
    held = [({index for index, box in enumerate(boxes) if (kdb.Region(box) - hole).is_empty()}, flaw)
            for hole, flaw in holes]
    best = max((inside for inside, flaw in held if flaw is None), key=len, default=set())

    count = len(group.devices)
    if len(best) == count:
        own = min((hole for (hole, flaw), (inside, _) in zip(holes, held) if flaw is None and len(inside) == count),
                  key=lambda hole: hole.area())
        for name, device, box in others:
            if not (kdb.Region(box) & own).is_empty():
                return Verdict(group.name, False, f"group {group.name}: its ring also holds {device} of group {name}")
        return Verdict(group.name, True, f"group {group.name}: {count} devices inside one closed tie ring")
    if best:
        outside = next(device for index, device in enumerate(group.devices) if index not in best)
        reason = f"{outside} lies outside the ring around {len(best)} of its {count} devices"
    else:
        flaws = [flaw for inside, flaw in held if 0 in inside]
        reason = f"{group.devices[0]} lies in no closed ring of Activ and Metal1"
        if flaws:
            reason = f"{group.devices[0]} lies in a closed ring that {flaws[0]}"
    return Verdict(group.name, False, f"group {group.name}: {reason}")


def check_cell(layout, cell, groups, path=""):
    """The verdict on each group, in order."""
    for group in groups:
        if not group.devices:
            raise GuardRingError(f"group {group.name} names no devices")
    holes = _holes(*ring_material(layout, cell, path))
    placed = placements(layout, cell)
    found = [(group.name, device, _find(device, placed)) for group in groups for device in group.devices]
    return [judge(group, placed, holes, [each for each in found if each[0] != group.name and each[2] is not None])
            for group in groups]


def check(path, groups):
    """Whether a closed substrate tie ring with Cont surrounds each device group in the one top cell of a GDS."""
    layout, cell = load(path)
    return check_cell(layout, cell, tuple(groups), path)


def parse_group(text):
    """A group from NAME=CELL@X,Y[;CELL@X,Y...], positions in um."""
    name, equals, listing = text.partition("=")
    if not equals or not name:
        raise GuardRingError(f"{text!r} is not GROUP=CELL@X,Y[;CELL@X,Y...]")
    devices = []
    for item in filter(None, listing.split(";")):
        cell, at, position = item.partition("@")
        try:
            x, y = (float(value) for value in position.split(","))
        except ValueError:
            x = y = None
        if not at or not cell or x is None:
            raise GuardRingError(f"group {name}: {item!r} is not CELL@X,Y")
        devices.append(Device(cell, x, y))
    return Group(name, tuple(devices))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dubtank.rules.guard_ring",
                                     description="closed substrate tie ring around device groups of a GDS")
    parser.add_argument("gds")
    parser.add_argument("groups", nargs="*", metavar="GROUP=CELL@X,Y[;CELL@X,Y...]")
    args = parser.parse_args(argv)

    try:
        if not args.groups:
            raise GuardRingError("no group given")
        verdicts = check(args.gds, [parse_group(text) for text in args.groups])
    except GuardRingError as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        return 1

    for verdict in verdicts:
        print(verdict)
    failed = sum(not verdict.passed for verdict in verdicts)
    print(f"guard_ring: {len(verdicts) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from dataclasses import dataclass

import klayout.db as kdb

from dubtank.layout import gds
from dubtank.layout.layers import LAYERS

# BACK-END STACK, BOTTOM UP
STACK = tuple((name, LAYERS[name]) for name in (
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
    "TopVia2", "TopMetal2"))
LEVEL = {name: level for level, (name, _) in enumerate(STACK)}
TEXT_DATATYPE = 25  # every metal carries its labels on its own layer number
PORTS = ("LA", "LB")
GROUND = "VSS"


class ConnectError(ValueError):
    pass


@dataclass
class Label:
    text: str
    level: int
    marker: kdb.Texts
    where: str


def _load(path):
    return gds.load(path, ConnectError)


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _where(box, dbu):
    centre = box.center()
    return f"({round(centre.x * dbu, 3):g}, {round(centre.y * dbu, 3):g}) um"


def _labels(layout, cell):
    labels = []
    for level in range(0, len(STACK), 2):
        index = layout.find_layer(STACK[level][1][0], TEXT_DATATYPE)
        if index is None:
            continue
        for text in kdb.Texts(cell.begin_shapes_rec(index)).each():
            marker = kdb.Texts()
            marker.insert(text)
            labels.append(Label(text.string, level, marker, _where(text.bbox(), layout.dbu)))
    return labels


def _flood(stack, label):
    """Every shape of the stack that is connected to the label's metal, one region per level."""
    net = [kdb.Region() for _ in stack]
    net[label.level] = stack[label.level].interacting(label.marker)
    size = -1
    while size != sum(region.count() for region in net):
        size = sum(region.count() for region in net)
        for level in range(len(stack)):
            reach = kdb.Region()
            for neighbour in (level - 1, level, level + 1):
                if 0 <= neighbour < len(stack):
                    reach += net[neighbour]
            net[level] = stack[level].overlapping(reach)
    return net


def _on(net, label):
    return not net[label.level].interacting(label.marker).is_empty()


def _strays(pieces, net):
    """Pieces other than the one fed from the port, or the largest when none is."""
    attached = list(pieces.interacting(net).each()) or list(pieces.each())
    main = max(attached, key=lambda polygon: polygon.area())
    return [polygon for polygon in pieces.each() if polygon != main]


def check_connectivity(path):
    """Trace LA, LB and VSS through the metal stack; one line per problem, empty when connected as drawn."""
    layout, cell = _load(path)
    dbu = layout.dbu
    ind = _region(layout, cell, LAYERS["IND"])
    if ind.is_empty():
        raise ConnectError(f"{path}: no IND area, so no spiral")
    stack = [_region(layout, cell, layer) for _, layer in STACK]
    tm1, tv2, tm2 = LEVEL["TopMetal1"], LEVEL["TopVia2"], LEVEL["TopMetal2"]

    # PORT AND GROUND LABELS
    labels = _labels(layout, cell)
    ports = {}
    for name in PORTS + (GROUND,):
        found = [label for label in labels if label.text == name]
        if not found:
            raise ConnectError(f"{path}: no {name} label on a metal text layer")
        if name in PORTS and len(found) > 1:
            raise ConnectError(f"{path}: {len(found)} {name} labels, expected one")
        for label in found:
            if stack[label.level].interacting(label.marker).is_empty():
                raise ConnectError(f"{path}: the {name} label at {label.where} is not on {STACK[label.level][0]}")
        ports[name] = found[0]
    la, lb = ports["LA"], ports["LB"]
    problems = []

    # LA TO LB
    la_net = _flood(stack, la)
    joined = _on(la_net, lb)
    lb_net = la_net if joined else _flood(stack, lb)
    if not joined:
        problems.append("open between LA and LB")

    # ONLY THROUGH THE INNER END
    inner_vias = stack[tv2].overlapping(ind)
    if joined:
        cut = list(stack)
        cut[tv2] = stack[tv2] - inner_vias
        if _on(_flood(cut, la), lb):
            problems.append("short between LA and LB that bypasses the TopVia2 array at the inner end")
    landing = stack[tm1] & stack[tm2]
    groups = (inner_vias + landing.overlapping(inner_vias)).merged()
    if groups.count() > 1:
        places = ", ".join(_where(polygon.bbox(), dbu) for polygon in groups.each())
        problems.append(f"TopVia2 inside the IND area in {groups.count()} groups, at {places}, "
                        "expected one at the inner end")

    # OTHER NETS
    others = {}
    for label in labels:
        if label.text in PORTS:
            continue
        for port, net in (("LA", la_net), ("LB", lb_net)):
            if _on(net, label):
                others.setdefault(label.text, set()).add(port)
    for name, touched in others.items():
        if len(touched) == 2:
            problems.append(f"LA and LB are joined to {name}")
        else:
            problems.append(f"{touched.pop()} is joined to {name}")

    # STRAY METAL
    for level, net, role in ((tm1, lb_net, "underpass"), (tm2, la_net, "turns")):
        metal = STACK[level][0]
        pieces = (stack[level] & ind).merged()
        if pieces.is_empty():
            problems.append(f"no {metal} {role} inside the IND area")
            continue
        for polygon in _strays(pieces, net[level]):
            problems.append(f"stray {metal} inside the IND area at {_where(polygon.bbox(), dbu)}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dubtank.layout.connect",
                                     description="Trace the ports of spiral GDS files through the metal stack.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)
    passed = failed = 0
    for path in args.files:
        try:
            problems = check_connectivity(path)
        except ConnectError as error:
            problems = [str(error).removeprefix(f"{path}: ")]
        if problems:
            failed += 1
            for problem in problems:
                print(f"FAIL {path}: {problem}")
        else:
            passed += 1
            print(f"PASS {path}")
    print(f"connect: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

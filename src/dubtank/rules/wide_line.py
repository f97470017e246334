import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from dubtank.kit import KitError, drc_rule
from dubtank.layout import gds
from dubtank.layout.layers import LAYERS
from dubtank.rules import run_files

SCALE = 2  # half-nm units, so that half of an odd width is still whole

# rule in the kit's table, layers it covers
RULES = (
    ("M1.e", ("Metal1",)),
    ("M1.f", ("Metal1",)),
    ("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5")),
    ("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5")),
    ("TM2.bR", ("TopMetal2",)),
)


class WideLineError(ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    rule: str
    space_um: float
    width_um: float
    run_um: float


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    space_um: float
    box_um: tuple  # x0, y0, x1, y1

    def __str__(self):
        x0, y0, x1, y1 = self.box_um
        return (f"{self.rule} {self.layer} space {self.space_um:.3f} um "
                f"at ({x0:g}, {y0:g}; {x1:g}, {y1:g})")


def read_limit(rule):
    values = []
    for key in (rule, f"{rule}_w", f"{rule}_cr"):
        try:
            value = drc_rule(key)
        except KitError as error:
            raise WideLineError(str(error)) from error
        if not math.isfinite(value) or value <= 0:
            raise WideLineError(f"rule {key} reads {value} in the kit's rule table, not a positive size")
        values.append(value)
    return Limit(rule, *values)


def rule_name(rule, layer):
    """The manual's Mn rules take the metal's number, as the kit's deck reports them (M3.e)."""
    if rule.startswith("Mn."):
        return f"M{layer.removeprefix('Metal')}{rule[2:]}"
    return rule


def load(path):
    return gds.load(path, WideLineError)


def _metal(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.transform(kdb.ICplxTrans(SCALE))
    return region.merged()


def _point_to_segment(point, edge):
    px, py = point.x, point.y
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length2))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def _distance(pair):
    """Least Euclidean distance between the two edges of a pair, which never cross."""
    first, second = pair.first, pair.second
    return min(_point_to_segment(first.p1, second), _point_to_segment(first.p2, second),
               _point_to_segment(second.p1, first), _point_to_segment(second.p2, first))


def _heading(edge):
    """The direction of an edge as a reduced integer pair, the same for both senses."""
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy) or 1
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy


def _gaps(pairs, run):
    """The least distance and the extent of every gap whose parallel run is above run.

    A facing edge may be split by a jog, so no single pair need be run long. The pairs of one direction are therefore
    merged into gap areas first, and the run is the extent of a whole gap along that direction. A gap between two
    wide lines is found once from each side, and both finds merge into one area.
    """
    by_heading = {}
    for pair in pairs.each():
        by_heading.setdefault(_heading(pair.first), []).append(pair)

    found = []
    for (dx, dy), group in by_heading.items():
        length = math.hypot(dx, dy)
        areas = kdb.Region([pair.polygon(0) for pair in group]).merged()
        for area in areas.each():
            members = [pair for pair in group if area.touches(pair.polygon(0))]
            along = [(dx * point.x + dy * point.y) / length for pair in members
                     for point in (pair.first.p1, pair.first.p2, pair.second.p1, pair.second.p2)]
            if max(along) - min(along) > run:
                found.append((min(_distance(pair) for pair in members), area.bbox()))
    return found


def check_metal(metal, limit, layer):
    """Spaces below the limit between any metal and the wide part of a line, over a run above the limit."""
    unit = 1000 * SCALE
    space = round(limit.space_um * unit)
    half_width = round(limit.width_um * unit / 2)
    run = round(limit.run_um * unit)

    # Wide part
    # Snapping of 45-degree corners could leave the opened shape a grid step outside the drawn metal, so it is
    # clipped back to the metal.
    wide = metal.sized(-half_width).sized(half_width) & metal
    if wide.is_empty():
        return []

    # Separation from the wide part
    # Shielding is off. The wide part's edges lie on the metal's own edges, and with shielding on they hide every
    # pair in which both lines are wide. The projection metric keeps only the parts of two edges that face each
    # other, which is the parallel run.
    pairs = metal.separation_check(wide, space, whole_edges=False, metrics=kdb.Metrics.Projection, shielded=False)
    violations = []
    for distance, box in _gaps(pairs, run):
        violations.append(Violation(
            rule=rule_name(limit.rule, layer),
            layer=layer,
            space_um=round(distance / unit, 4),
            box_um=tuple(round(value / unit, 4) for value in (box.left, box.bottom, box.right, box.top)),
        ))
    return sorted(violations, key=lambda violation: violation.box_um)


def check_cell(layout, cell):
    """The violations in a cell and the layers of these rules that hold any metal."""
    limits = {rule: read_limit(rule) for rule, _ in RULES}
    violations = []
    drawn = []
    for rule, layers in RULES:
        for layer in layers:
            metal = _metal(layout, cell, layer)
            if metal.is_empty():
                continue
            if layer not in drawn:
                drawn.append(layer)
            violations += check_metal(metal, limits[rule], layer)
    return violations, drawn


def _check_file(path):
    layout, cell = load(path)
    try:
        violations, drawn = check_cell(layout, cell)
    except WideLineError as error:
        raise WideLineError(f"{path}: {error}") from error
    return cell.name, violations, drawn


def check(path):
    """Every wide-line spacing violation (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) in the one top cell of a GDS."""
    return _check_file(path)[1]


def _judge(path):
    name, violations, drawn = _check_file(path)
    return name, violations, ", ".join(drawn) if drawn else "no metal of these rules drawn"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dubtank.rules.wide_line",
                                     description="wide-line spacing check of GDS files, inside IND areas too")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    return run_files(args.gds, _judge, WideLineError, "wideline")


if __name__ == "__main__":
    sys.exit(main())

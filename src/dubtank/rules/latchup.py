import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np

from dubtank.kit import KitError, drc_rule
from dubtank.layout import gds
from dubtank.layout.layers import LAYERS
from dubtank.rules import run_files

RULE = "LU.b"
PRECISION_NM = 1  # the worst distance of a region is found to within this, on the verdict's side of the limit
TOLERANCE_NM = 1e-6  # float rounding; a distance this far past the limit still passes
MAX_CELLS = 200_000  # cells examined per N+ region before the result counts as undecided
PAIRED = 3  # nearest tie pieces whose pairs bound a cell


class LatchUpError(ValueError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    distance_um: float | None  # None when the cell holds no substrate tie
    point_um: tuple | None  # x, y of the farthest point found
    box_um: tuple  # x0, y0, x1, y1 of the N+ region

    def __str__(self):
        x0, y0, x1, y1 = self.box_um
        where = f"N+ at ({x0:g}, {y0:g}; {x1:g}, {y1:g})"
        if self.distance_um is None:
            return f"{self.rule} {where} has no substrate tie in the cell"
        x, y = self.point_um
        return f"{self.rule} {where}: ({x:g}, {y:g}) is {self.distance_um:.4f} um from the nearest substrate tie"


@dataclass(frozen=True)
class Reach:
    """The farthest point of one N+ region from the substrate ties."""
    distance_nm: float  # inf without a tie
    point_nm: tuple | None
    box: kdb.Box


def read_limit():
    try:
        value = drc_rule(RULE)
    except KitError as error:
        raise LatchUpError(str(error)) from error
    if not math.isfinite(value) or value <= 0:
        raise LatchUpError(f"rule {RULE} reads {value} in the kit's rule table, not a positive distance")
    return value


def load(path):
    return gds.load(path, LatchUpError)


# LAYERS
# As the kit's DRC deck derives them for its LU.b. PWell is the extent less NWell, PWell:block and a 1 nm rim inside
# DigiSub. N+ Activ is Activ outside pSD and nSD:block, and a ptap is Activ in pSD, both in PWell. The deck takes
# every ptap as a tie, but we take only a ptap that a Cont overlaps. The deck makes no exception for the HBT, so the
# npn13G2's collector Activ outside nSD:block counts as N+ here too.

def _layer(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))


def derive(layout, cell):
    """The merged N+ Activ in PWell and the substrate ties of a cell, over its hierarchy."""
    activ, psd, nsd_block, nwell, pwell_block, digisub, cont = (
        _layer(layout, cell, name)
        for name in ("Activ", "pSD", "nSD.block", "NWell", "PWell.block", "DigiSub", "Cont"))
    digisub.merge()
    outside = nwell + pwell_block + (digisub - digisub.sized(-1))
    nplus = activ - psd - nsd_block - outside
    ptap = (activ & psd) - outside
    return nplus.merged(), ptap.merged().overlapping(cont)


# DISTANCE
# The distance to a convex piece of tie is a convex function of the point, so over a convex cell it is greatest at a
# vertex. The distance to the union of pieces is the least of these functions, whose greatest value over a region
# can lie inside an edge or inside the region (on the middle line between two ties, say), so vertices alone do not
# give it. It is found by branch and bound over convex cells. The distance at a cell's vertices bounds its greatest
# value from below. From above it is bounded by the greatest vertex value of any one piece's distance, or of any
# weighted mean of two pieces' distances, which is convex as well. The mean is exact on the flat ridge between two
# parallel ties. A cell is split in two across its longer side until its bounds settle the verdict and the worst
# distance to PRECISION_NM.

class Ties:
    """The convex pieces of the ties, each a list of (x, y) in nm turning counterclockwise, as edge arrays."""

    def __init__(self, pieces):
        self.pieces = pieces
        self.count = len(pieces)
        starts, begins, ends = [], [], []
        for points in pieces:
            starts.append(len(begins))
            begins += points
            ends += points[1:] + points[:1]
        self.starts = np.array(starts, dtype=np.intp)
        self.begins = np.array(begins, dtype=float).reshape(-1, 2)
        self.steps = np.array(ends, dtype=float).reshape(-1, 2) - self.begins
        self.squares = np.einsum("ij,ij->i", self.steps, self.steps)
        corners = [(min(x for x, _ in points), min(y for _, y in points), max(x for x, _ in points),
                    max(y for _, y in points)) for points in pieces]
        self.boxes = np.array(corners, dtype=float).reshape(-1, 4)

    @classmethod
    def of(cls, region):
        pieces = []
        for polygon in region.each():
            for piece in polygon.decompose_convex():
                points = [(point.x, point.y) for point in piece.each_point()]
                points = [point for point, after in zip(points, points[1:] + points[:1]) if point != after]
                if _twice_area(points) < 0:
                    points.reverse()
                pieces.append(points)
        return cls(pieces)

    def near(self, box, reach):
        """The pieces whose boxes come within reach of box (x0, y0, x1, y1)."""
        x0, y0, x1, y1 = box
        dx = np.maximum(0, np.maximum(self.boxes[:, 0] - x1, x0 - self.boxes[:, 2]))
        dy = np.maximum(0, np.maximum(self.boxes[:, 1] - y1, y0 - self.boxes[:, 3]))
        return Ties([self.pieces[index] for index in np.flatnonzero(np.hypot(dx, dy) <= reach)])

    def distances(self, points):
        """The distance of every point (rows) to every piece (columns), zero inside a piece."""
        offsets = points[:, None, :] - self.begins[None, :, :]
        along = np.clip(np.einsum("pek,ek->pe", offsets, self.steps) / self.squares, 0, 1)
        gaps = offsets - along[:, :, None] * self.steps[None, :, :]
        lengths = np.hypot(gaps[:, :, 0], gaps[:, :, 1])
        cross = self.steps[None, :, 0] * offsets[:, :, 1] - self.steps[None, :, 1] * offsets[:, :, 0]
        nearest = np.minimum.reduceat(lengths, self.starts, axis=1)
        inside = np.logical_and.reduceat(cross >= 0, self.starts, axis=1)
        return np.where(inside, 0.0, nearest)


def _twice_area(points):
    return sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))


def _pair_bound(first, second):
    """The least over weights w in [0, 1] of the greatest over points of w * first + (1 - w) * second."""
    slopes = first - second
    rises = slopes[:, None] - slopes[None, :]
    with np.errstate(divide="ignore", invalid="ignore"):
        crossings = (second[None, :] - second[:, None]) / rises
    weights = np.concatenate(([0.0, 1.0], crossings[(crossings > 0) & (crossings < 1)]))
    return float(np.min(np.max(second[None, :] + weights[:, None] * slopes[None, :], axis=1)))


def _bounds(points, ties):
    """The greatest vertex distance with its vertex, and an upper bound of the distance over the cell."""
    table = ties.distances(points)
    nearest = table.min(axis=1)
    vertex = int(np.argmax(nearest))
    greatest = table.max(axis=0)
    upper = float(greatest.min())
    closest = np.argsort(greatest)[:PAIRED]
    for first, second in itertools.combinations(closest, 2):
        upper = min(upper, _pair_bound(table[:, first], table[:, second]))
    return float(nearest[vertex]), tuple(points[vertex]), upper


def _clip(points, axis, cut, keep_below):
    """The part of a convex polygon on one side of the line where coordinate axis equals cut."""
    kept = []
    count = len(points)
    for index in range(count):
        here, there = points[index], points[(index + 1) % count]
        here_in = here[axis] <= cut if keep_below else here[axis] >= cut
        there_in = there[axis] <= cut if keep_below else there[axis] >= cut
        if here_in:
            kept.append(here)
        if here_in != there_in:
            share = (cut - here[axis]) / (there[axis] - here[axis])
            kept.append(here + share * (there - here))
    return np.array(kept) if len(kept) >= 3 else None


def _split(points):
    low, high = points.min(axis=0), points.max(axis=0)
    axis = int(np.argmax(high - low))
    cut = (low[axis] + high[axis]) / 2
    return [part for part in (_clip(points, axis, cut, True), _clip(points, axis, cut, False)) if part is not None]


def reach(polygon, ties, limit_nm):
    """The farthest point of one N+ polygon from the ties.

    The distance found is at most PRECISION_NM short of the true one, and it lies on the same side of the limit.
    """
    box = polygon.bbox()
    if ties.count == 0:
        return Reach(math.inf, None, box)

    hull = np.array([(point.x, point.y) for point in polygon.each_point_hull()], dtype=float)
    reach_nm = float(ties.distances(hull).max(axis=0).min())
    near = ties.near((box.left, box.bottom, box.right, box.top), reach_nm + 1)

    # Branch and bound, depth first
    # A deep cell soon lifts the lower bound near the worst point, after which most other cells settle at once.
    # Taking the highest upper bound first instead stalls on a ridge, where many cells share it to within rounding.
    limit = limit_nm + TOLERANCE_NM
    best, best_point = -1.0, None
    stack = [np.array([(point.x, point.y) for point in piece.each_point()], dtype=float)
             for piece in polygon.decompose_convex()]
    examined = 0
    while stack:
        points = stack.pop()
        examined += 1
        if examined > MAX_CELLS:
            raise LatchUpError(f"N+ at {_box_text(box)} is undecided after {MAX_CELLS} cells")
        lower, point, upper = _bounds(points, near)
        if lower > best:
            best, best_point = lower, point
        if upper <= best or (upper - best <= PRECISION_NM and (upper <= limit or best > limit)):
            continue
        stack += _split(points)
    return Reach(best, best_point, box)


def _box_text(box):
    return f"({box.left / 1000:g}, {box.bottom / 1000:g}; {box.right / 1000:g}, {box.top / 1000:g})"


# CHECK

def check_cell(layout, cell):
    """The reach of every N+ region of a cell, and the limit in nm."""
    limit_nm = read_limit() * 1000
    nplus, ties = derive(layout, cell)
    pieces = Ties.of(ties)
    return [reach(polygon, pieces, limit_nm) for polygon in nplus.each()], limit_nm


def _um(value):
    return round(value / 1000, 4)


def violations_of(reaches, limit_nm):
    found = []
    for each in reaches:
        if each.distance_nm <= limit_nm + TOLERANCE_NM:
            continue
        box = each.box
        found.append(Violation(
            rule=RULE,
            distance_um=None if math.isinf(each.distance_nm) else _um(each.distance_nm),
            point_um=None if each.point_nm is None else tuple(_um(value) for value in each.point_nm),
            box_um=tuple(_um(value) for value in (box.left, box.bottom, box.right, box.top)),
        ))
    return sorted(found, key=lambda violation: violation.box_um)


def _check_file(path):
    layout, cell = load(path)
    try:
        reaches, limit_nm = check_cell(layout, cell)
    except LatchUpError as error:
        raise LatchUpError(f"{path}: {error}") from error
    return cell.name, reaches, violations_of(reaches, limit_nm)


def check(path):
    """Every N+ region in PWell of the one top cell of a GDS that reaches farther than LU.b from a substrate tie."""
    return _check_file(path)[2]


def worst(path):
    """The greatest distance in um of any N+ in PWell from a substrate tie, None without N+, inf without a tie."""
    reaches = _check_file(path)[1]
    if not reaches:
        return None
    distance = max(each.distance_nm for each in reaches)
    return distance if math.isinf(distance) else _um(distance)


def _judge(path):
    name, reaches, violations = _check_file(path)
    if not reaches:
        return name, violations, "no N+ Activ in PWell"
    farthest = max(each.distance_nm for each in reaches)
    count = len(reaches)
    return name, violations, f"worst {farthest / 1000:.4f} um over {count} N+ region{'' if count == 1 else 's'}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dubtank.rules.latchup",
                                     description="LU.b: every part of N+ Activ in PWell near a substrate tie")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    return run_files(args.gds, _judge, LatchUpError, "latchup")


if __name__ == "__main__":
    sys.exit(main())

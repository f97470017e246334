from dataclasses import dataclass, field

import math

import klayout.db as kdb

from dubtank.inductor import geometry
from dubtank.inductor.geometry import GRID_NM, Spiral
from dubtank.layout import gds
from dubtank.layout.layers import LAYERS

SCALE = 2  # half-nm units, so that a centreline of an odd width lies on integers
MAX_SEGMENTS = 400


class MeasureError(ValueError):
    pass


@dataclass
class Measured:
    """A spiral as read from its GDS, sizes in um."""
    shape: str
    segments: int
    widths_um: list = field(default_factory=list)
    spaces_um: list = field(default_factory=list)
    d_in_um: float = 0.0
    turns_left: bool = True
    unexplained_um: list = field(default_factory=list)
    lengths_um: list = field(default_factory=list)  # centrelines corner to corner, all but the last segment
    diagonal: list = field(default_factory=list)  # per segment, octagons only
    step_um: float = 0.0  # w + s from the sides across the hole, octagons only

    @property
    def n(self):
        if self.shape == "octagon":
            return (self.segments + 1) / 8
        return self.segments / 4

    def spiral(self):
        """The drawn spiral in the generator's terms, for its model: mean width, mean space, measured d_in.

        Only the orthogonal sides count, because a diagonal's width is rounded to the grid. Below 1.25 turns no turn
        faces another one turn out, so s is the step between the sides across the hole.
        """
        if self.shape == "octagon":
            if not self.widths_um or self.step_um <= 0:
                raise MeasureError(f"{self.segments} segments are too few to size an octagon")
            straight = [not value for value in self.diagonal]
            widths = [width for width, keep in zip(self.widths_um, straight) if keep]
            spaces = [space for space, keep in zip(self.spaces_um, straight) if keep]
            w = _on_grid(sum(widths) / len(widths))
            s = _on_grid(sum(spaces) / len(spaces)) if spaces else _on_grid(self.step_um - w)
            return Spiral(self.shape, n=self.n, w=w, s=s, d_in=_on_grid(self.d_in_um))
        if not self.widths_um or len(self.lengths_um) < 3:
            raise MeasureError(f"{self.segments} segments are too few to size a spiral")
        w = _on_grid(sum(self.widths_um) / len(self.widths_um))
        if self.spaces_um:
            s = _on_grid(sum(self.spaces_um) / len(self.spaces_um))
        else:
            s = _on_grid(self.lengths_um[2] - self.lengths_um[0] - w)
        return Spiral(self.shape, n=self.n, w=w, s=s, d_in=_on_grid(self.d_in_um))


def _on_grid(value_um):
    return round(value_um * 1000 / GRID_NM) * GRID_NM / 1000


def _region(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.transform(kdb.ICplxTrans(SCALE))
    return region.merged()


def load(path):
    """The GDS's layout and its one top cell; anything else raises MeasureError."""
    return gds.load(path, MeasureError)


def _reach(metal, start, direction, limit):
    """Distance from start along direction to the metal's edge, or 0 when start is not in metal."""
    end = kdb.Point(start.x + direction[0] * limit, start.y + direction[1] * limit)
    pieces = kdb.Edges([kdb.Edge(start, end)]) & metal
    for piece in pieces.each():
        if piece.p1 == start or piece.p2 == start:
            far = piece.p2 if piece.p1 == start else piece.p1
            return abs(far.x - start.x) + abs(far.y - start.y)
    return 0


def _gap(metal, start, direction, limit):
    """Distance from start, outside metal, along direction to the next metal, or None."""
    end = kdb.Point(start.x + direction[0] * limit, start.y + direction[1] * limit)
    line = kdb.Edges([kdb.Edge(start, end)])
    outside = line - metal
    for piece in outside.each():
        if piece.p1 == start or piece.p2 == start:
            far = piece.p2 if piece.p1 == start else piece.p1
            length = abs(far.x - start.x) + abs(far.y - start.y)
            return None if far == end else length
    return None


def _across(metal, point, direction, limit):
    """Width of the trace through point, across direction, and the point moved to its centre."""
    side = (-direction[1], direction[0])
    left = _reach(metal, point, side, limit)
    right = _reach(metal, point, (-side[0], -side[1]), limit)
    width = left + right
    offset = (left - right) // 2
    centre = kdb.Point(point.x + side[0] * offset, point.y + side[1] * offset)
    return width, centre


def _is_manhattan(region):
    for polygon in region.each():
        for edge in polygon.each_edge():
            if edge.dx() and edge.dy():
                return False
    return True


def measure(path):
    """Read a spiral back from its GDS: shape, quarter turns, every width and space, and d_in."""
    layout, cell = load(path)
    ind = _region(layout, cell, "IND")
    if ind.is_empty():
        raise MeasureError(f"{path}: no IND area, so no spiral")
    if ind.count() != 1:
        raise MeasureError(f"{path}: {ind.count()} IND areas, expected one spiral")
    metal = _region(layout, cell, "TopMetal2") & ind
    vias = _region(layout, cell, "TopVia2") & ind
    if metal.is_empty():
        raise MeasureError(f"{path}: no TopMetal2 inside the IND area")
    if vias.is_empty():
        raise MeasureError(f"{path}: no TopVia2 inside the IND area, so no inner end")
    if not _is_manhattan(metal):
        return _measure_octagon(path, ind, metal, vias)

    box = ind.bbox()
    limit = 2 * (box.width() + box.height())
    start = vias.bbox().center()
    if not (metal & kdb.Region(kdb.Box(start, start).enlarged(1))).count():
        raise MeasureError(f"{path}: the inner TopVia2 is not under TopMetal2")

    # FIRST SEGMENT
    directions = ((1, 0), (0, 1), (-1, 0), (0, -1))
    reaches = [_reach(metal, start, d, limit) for d in directions]
    heading = directions[max(range(4), key=lambda k: reaches[k])]
    width, start = _across(metal, start, heading, limit)
    back = _reach(metal, start, (-heading[0], -heading[1]), limit) - width // 2
    start = kdb.Point(start.x - heading[0] * back, start.y - heading[1] * back)

    # WALK OUTWARDS
    corners = []
    widths = []
    point = start
    turns_left = None
    ends_at_edge = False
    for _ in range(MAX_SEGMENTS):
        # Width is taken halfway to the corner, clear of the neighbouring segments' metal
        reach = _reach(metal, point, heading, limit) - width // 2
        middle = kdb.Point(point.x + heading[0] * reach // 2, point.y + heading[1] * reach // 2)
        width, centre = _across(metal, middle, heading, limit)
        point = kdb.Point(point.x, centre.y) if heading[0] else kdb.Point(centre.x, point.y)
        reach = _reach(metal, point, heading, limit)
        far = kdb.Point(point.x + heading[0] * reach, point.y + heading[1] * reach)
        widths.append(width)
        if not box.contains(kdb.Point(far.x + heading[0], far.y + heading[1])):
            ends_at_edge = True
            corners.append((point, far, heading))
            break
        corner = kdb.Point(far.x - heading[0] * width // 2, far.y - heading[1] * width // 2)
        corners.append((point, corner, heading))
        left = (-heading[1], heading[0])
        right = (heading[1], -heading[0])
        options = []
        if turns_left in (None, True):
            options.append((True, left))
        if turns_left in (None, False):
            options.append((False, right))
        onward = [(flag, d) for flag, d in options if _reach(metal, corner, d, limit) > width]
        if len(onward) != 1:
            raise MeasureError(f"{path}: the spiral's path cannot be followed past ({corner.x / SCALE / 1000:g}, "
                               f"{corner.y / SCALE / 1000:g}) um")
        turns_left, heading = onward[0]
        point = corner
    else:
        raise MeasureError(f"{path}: more than {MAX_SEGMENTS} segments")
    if not ends_at_edge:
        raise MeasureError(f"{path}: the outer end does not reach the IND edge")
    if len(corners) < 3:
        raise MeasureError(f"{path}: {len(corners)} segments, too few for a spiral")

    # SPACES AND INNER DIAMETER
    spaces = []
    for k in range(len(corners) - 4):
        begin, end, heading = corners[k]
        middle = kdb.Point((begin.x + end.x) // 2, (begin.y + end.y) // 2)
        outward = (heading[1], -heading[0]) if turns_left else (-heading[1], heading[0])
        edge = kdb.Point(middle.x + outward[0] * _reach(metal, middle, outward, limit),
                         middle.y + outward[1] * _reach(metal, middle, outward, limit))
        gap = _gap(metal, edge, outward, limit)
        if gap is None:
            raise MeasureError(f"{path}: segment {k} has no neighbour one turn out")
        spaces.append(gap)
    begin, end, heading = corners[0]
    middle = kdb.Point((begin.x + end.x) // 2, (begin.y + end.y) // 2)
    inward = (-heading[1], heading[0]) if turns_left else (heading[1], -heading[0])
    inner = _reach(metal, middle, inward, limit)
    edge = kdb.Point(middle.x + inward[0] * inner, middle.y + inward[1] * inner)
    d_in = _gap(metal, edge, inward, limit)
    if d_in is None:
        raise MeasureError(f"{path}: no turn faces the innermost segment")

    # METAL OFF THE PATH
    path_region = kdb.Region()
    for (begin, end, heading), width in zip(corners, widths):
        half = width // 2
        cap = 0 if end == corners[-1][1] else half
        x0 = min(begin.x - heading[0] * half, end.x + heading[0] * cap)
        x1 = max(begin.x - heading[0] * half, end.x + heading[0] * cap)
        y0 = min(begin.y - heading[1] * half, end.y + heading[1] * cap)
        y1 = max(begin.y - heading[1] * half, end.y + heading[1] * cap)
        if heading[0]:
            y0, y1 = begin.y - half, begin.y + half
        else:
            x0, x1 = begin.x - half, begin.x + half
        path_region.insert(kdb.Box(x0, y0, x1, y1))
    unexplained = (metal ^ path_region.merged()).merged()

    to_um = 1 / (SCALE * 1000)
    lengths = [abs(end.x - begin.x) + abs(end.y - begin.y) for begin, end, _ in corners[:-1]]
    return Measured(
        shape="square",
        segments=len(corners),
        widths_um=[round(v * to_um, 4) for v in widths],
        spaces_um=[round(v * to_um, 4) for v in spaces],
        d_in_um=round(d_in * to_um, 4),
        turns_left=bool(turns_left),
        unexplained_um=[(round(b.left * to_um, 4), round(b.bottom * to_um, 4), round(b.right * to_um, 4),
                         round(b.top * to_um, 4)) for b in (piece.bbox() for piece in unexplained.each())],
        lengths_um=[round(v * to_um, 4) for v in lengths],
    )


# OCTAGON
# An octagon's trace is one polygon whose outline runs from the lead's cut at the IND edge along one side of the
# trace to the inner end and back along the other side. Each segment is a pair of antiparallel outline edges, one
# from each side, so the two sides must have the same number of edges.

def _line(edge):
    """Unit normal to the right of the edge's direction and the line's constant, in scaled units."""
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    normal = (dy / length, -dx / length)
    return normal, normal[0] * edge.p1.x + normal[1] * edge.p1.y


def _distance(first, second):
    """Distance between two parallel or antiparallel edges' lines."""
    normal, constant = _line(first)
    return abs(normal[0] * second.p1.x + normal[1] * second.p1.y - constant)


def _direction(edge):
    dx, dy = edge.dx(), edge.dy()
    if dx and dy and abs(dx) != abs(dy):
        return None
    return ((dx > 0) - (dx < 0), (dy > 0) - (dy < 0))


def _crossing(first, second):
    """Crossing point of the lines through two non-parallel edges."""
    (a1, b1), c1 = _line(first)
    (a2, b2), c2 = _line(second)
    det = a1 * b2 - a2 * b1
    return ((c1 * b2 - c2 * b1) / det, (a1 * c2 - a2 * c1) / det)


def _midline(inner, outer):
    """The centreline of a segment as an edge along its travel, halfway between its two outline edges."""
    shift = kdb.Vector((outer.p2.x - inner.p1.x) // 2, (outer.p2.y - inner.p1.y) // 2)
    start = kdb.Point(inner.p1.x + shift.x, inner.p1.y + shift.y)
    return kdb.Edge(start, kdb.Point(start.x + inner.dx(), start.y + inner.dy()))


def _measure_octagon(path, ind, metal, vias):
    box = ind.bbox()
    coils = [polygon for polygon in metal.each() if polygon.inside(vias.bbox().center())]
    if len(coils) != 1:
        raise MeasureError(f"{path}: the inner TopVia2 is not under one TopMetal2 trace")
    coil = coils[0]
    if coil.holes():
        raise MeasureError(f"{path}: the TopMetal2 trace encloses a hole, so it is not one spiral")
    points = list(coil.each_point_hull())
    edges = [kdb.Edge(points[k], points[(k + 1) % len(points)]) for k in range(len(points))]

    # OUTER AND INNER ENDS
    boundary = kdb.Edges([kdb.Edge(box.p1, kdb.Point(box.right, box.bottom)),
                          kdb.Edge(kdb.Point(box.right, box.bottom), box.p2),
                          kdb.Edge(box.p2, kdb.Point(box.left, box.top)),
                          kdb.Edge(kdb.Point(box.left, box.top), box.p1)])
    cuts = [k for k, edge in enumerate(edges) if not (kdb.Edges([edge]) & boundary).is_empty()
            and (kdb.Edges([edge]) & boundary).length() == edge.length()]
    if len(cuts) != 1:
        raise MeasureError(f"{path}: {len(cuts)} outline edges lie on the IND edge, expected the outer lead's one")
    if len(edges) % 2:
        raise MeasureError(f"{path}: the trace has {len(edges)} outline edges, so its two sides cannot pair up")
    half = len(edges) // 2
    cut = cuts[0]
    count = half - 1
    if count > MAX_SEGMENTS:
        raise MeasureError(f"{path}: more than {MAX_SEGMENTS} segments")
    if count < 3:
        raise MeasureError(f"{path}: {count} segments, too few for a spiral")

    # SEGMENTS FROM THE INNER END OUT
    # The outline runs clockwise, so an edge that runs outwards has the trace on its right
    forward = [edges[(cut + half + 1 + k) % len(edges)] for k in range(count)]
    backward = [edges[(cut + half - 1 - k) % len(edges)] for k in range(count)]
    headings = []
    for k, (left, right) in enumerate(zip(forward, backward)):
        heading = _direction(left)
        if heading is None or _direction(right) != (-heading[0], -heading[1]):
            raise MeasureError(f"{path}: the sides of segment {k} are not a straight trace at 0 or 45 degrees")
        headings.append(heading)
    turns = [headings[k][0] * headings[k + 1][1] - headings[k][1] * headings[k + 1][0] for k in range(count - 1)]
    if not (all(turn > 0 for turn in turns) or all(turn < 0 for turn in turns)):
        raise MeasureError(f"{path}: the trace does not turn the same way at every corner")
    turns_left = turns[0] > 0
    if any(abs(heading[0]) == abs(heading[1]) for heading in headings[::2]) or \
            any(abs(heading[0]) != abs(heading[1]) for heading in headings[1::2]):
        raise MeasureError(f"{path}: the trace does not alternate orthogonal and diagonal sides")
    inner, outer = (forward, backward) if turns_left else (backward, forward)

    # WIDTHS, SPACES AND INNER DIAMETER
    to_um = 1 / (SCALE * 1000)
    widths = [_distance(a, b) for a, b in zip(inner, outer)]
    spaces = []
    for k in range(count - 8):
        if _direction(inner[k + 8]) != _direction(inner[k]):
            raise MeasureError(f"{path}: segment {k + 8} does not run beside segment {k}")
        spaces.append(_distance(outer[k], inner[k + 8]))
    if count < 5:
        raise MeasureError(f"{path}: no side faces the innermost segment")
    d_in = _distance(inner[0], inner[4])
    step = _distance(_midline(inner[2], outer[2]), _midline(inner[6], outer[6])) - \
        _distance(_midline(inner[0], outer[0]), _midline(inner[4], outer[4])) if count >= 7 else 0

    # CENTRELINE
    centres = [_midline(a, b) for a, b in zip(inner, outer)]
    start_edge = edges[(cut + half) % len(edges)]
    middle = ((start_edge.p1.x + start_edge.p2.x) / 2, (start_edge.p1.y + start_edge.p2.y) / 2)
    first = (middle[0] + headings[0][0] * widths[0] / 2, middle[1] + headings[0][1] * widths[0] / 2)
    corners = [first] + [_crossing(a, b) for a, b in zip(centres[:-1], centres[1:])]
    lengths = [math.dist(a, b) for a, b in zip(corners[:-1], corners[1:])]

    unexplained = [polygon.bbox() for polygon in metal.each() if polygon != coil]
    return Measured(
        shape="octagon",
        segments=count,
        widths_um=[round(v * to_um, 4) for v in widths],
        spaces_um=[round(v * to_um, 4) for v in spaces],
        d_in_um=round(d_in * to_um, 4),
        turns_left=turns_left,
        unexplained_um=[(round(b.left * to_um, 4), round(b.bottom * to_um, 4), round(b.right * to_um, 4),
                         round(b.top * to_um, 4)) for b in unexplained],
        lengths_um=[round(v * to_um, 4) for v in lengths],
        diagonal=[bool(k % 2) for k in range(count)],
        step_um=round(step * to_um, 4),
    )


def compare(request, measured, tolerance_um=GRID_NM / 2000):
    """Differences between a drawn spiral and its request, one line each; empty when they agree.

    Both sides lie on the grid, so anything above half a grid step is one step or more.
    """
    problems = []
    if measured.shape != request.shape:
        problems.append(f"shape {measured.shape}, requested {request.shape}")
    if measured.segments != request.segment_count:
        problems.append(f"n = {measured.n:g}, requested {request.n:g}")
    diagonal = measured.diagonal or [False] * len(measured.widths_um)
    if request.shape == "octagon":
        wide = geometry.diagonal_width_nm(request) / math.sqrt(2) / 1000
        apart = geometry.diagonal_space_nm(request) / math.sqrt(2) / 1000
    for k, width in enumerate(measured.widths_um):
        expected = wide if k < len(diagonal) and diagonal[k] and request.shape == "octagon" else request.w
        if abs(width - expected) > tolerance_um:
            problems.append(f"segment {k} is {width:g} um wide, requested w = {request.w:g} um"
                            + (f" ({expected:.4f} um on a diagonal)" if expected != request.w else ""))
    for k, space in enumerate(measured.spaces_um):
        expected = apart if k < len(diagonal) and diagonal[k] and request.shape == "octagon" else request.s
        if abs(space - expected) > tolerance_um:
            problems.append(f"segment {k} is {space:g} um from the next turn, requested s = {request.s:g} um"
                            + (f" ({expected:.4f} um on a diagonal)" if expected != request.s else ""))
    if abs(measured.d_in_um - request.d_in) > tolerance_um:
        problems.append(f"d_in = {measured.d_in_um:g} um, requested {request.d_in:g} um")
    if not measured.turns_left:
        problems.append("the spiral turns right, but the generator winds every spiral to the left")

    # An octagon's cuts and inner end are set by no size, so the centreline is compared segment by segment
    if request.shape == "octagon" and measured.shape == "octagon" and measured.segments == request.segment_count:
        expected = [length / 1000 for length in geometry.segment_lengths_nm(request)]
        for k, length in enumerate(measured.lengths_um):
            if abs(length - expected[k]) > tolerance_um:
                problems.append(f"segment {k} is {length:g} um long on its centreline, drawn from the request "
                                f"{expected[k]:.4f} um")
    for x0, y0, x1, y1 in measured.unexplained_um:
        problems.append(f"TopMetal2 from ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) um is off the spiral's path")
    return problems

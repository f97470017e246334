import math
import numbers
from dataclasses import dataclass

import numpy as np

from dubtank.kit import drc_rule

GRID_NM = 5
SHAPES = ("square", "octagon")

# Directions of the segments from the inner end outwards, turning left
DIRECTIONS = ((1, 0), (0, 1), (-1, 0), (0, -1))


class GeometryError(ValueError):
    pass


def to_nm(value_um, name):
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % GRID_NM:
        raise GeometryError(f"{name} = {value_um} um is not on the {GRID_NM} nm grid")
    return nm


@dataclass(frozen=True)
class Spiral:
    shape: str
    n: float
    w: float
    s: float
    d_in: float

    def __post_init__(self):
        if self.shape not in SHAPES:
            raise GeometryError(f"shape {self.shape!r} is not one of {', '.join(SHAPES)}")
        for name in ("n", "w", "s", "d_in"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise GeometryError(f"{name} = {value!r} is not a finite number")
        quarters = self.n * 4
        if abs(quarters - round(quarters)) > 1e-9 or self.n < 1:
            raise GeometryError(f"n = {self.n} must be a multiple of 0.25 and at least 1")
        for name in ("w", "s", "d_in"):
            if getattr(self, name) <= 0:
                raise GeometryError(f"{name} = {getattr(self, name)} um must be positive")
            to_nm(getattr(self, name), name)

    @property
    def sides(self):
        """Straight sides of the square spiral that the shape starts from, four per turn."""
        return round(self.n * 4)

    @property
    def segment_count(self):
        """Drawn segments: an octagon adds a diagonal at every corner but the last."""
        return self.sides if self.shape == "square" else 2 * self.sides - 1

    @property
    def pitch(self):
        return self.w + self.s

    def nm(self):
        return to_nm(self.w, "w"), to_nm(self.s, "s"), to_nm(self.d_in, "d_in")


def side_lengths_nm(spiral):
    """Centreline length of every side of the square spiral, innermost first, corner centre to corner centre."""
    w, s, d_in = spiral.nm()
    first = d_in + w
    return [first + (k // 2) * (w + s) for k in range(spiral.sides)]


def square_corners_nm(spiral):
    """Corner points of the square spiral's centreline from the inner end to the outer end, in nm.

    The inner end sits at the centre of a w by w via pad whose lower left corner is the origin, so every
    metal edge lands on the grid.
    """
    w, _, _ = spiral.nm()
    x = y = w / 2
    points = [(x, y)]
    for k, length in enumerate(side_lengths_nm(spiral)):
        dx, dy = DIRECTIONS[k % 4]
        x, y = x + dx * length, y + dy * length
        points.append((x, y))
    return points


def segment_lengths_nm(spiral):
    """Centreline length of every drawn segment, innermost first."""
    points = centreline_nm(spiral)
    return [math.dist(a, b) for a, b in zip(points[:-1], points[1:])]


def centreline_nm(spiral):
    """Corner points of the drawn centreline from the inner end (the via pad's centre) to the outer end, in nm."""
    if spiral.shape == "square":
        return square_corners_nm(spiral)
    return octagon_centreline_nm(spiral)


def segments_nm(spiral):
    points = centreline_nm(spiral)
    return list(zip(points[:-1], points[1:]))


def outer_direction(spiral):
    """Direction in which the last segment, and so the outer lead, runs."""
    return DIRECTIONS[(spiral.sides - 1) % 4]


def turns_bbox_nm(spiral):
    """Bounding box of the drawn turns, metal edge to metal edge, as (x0, y0, x1, y1).

    An octagon's corners are cut inside the square spiral's, so both shapes share this box.
    """
    w, _, _ = spiral.nm()
    points = square_corners_nm(spiral)
    xs = [p[0] for p in points]
    ys = [p[1] for p in points]
    half = w / 2
    return (min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)


def d_out_um(spiral):
    x0, y0, x1, y1 = turns_bbox_nm(spiral)
    return max(x1 - x0, y1 - y0) / 1000


def length_um(spiral):
    return sum(segment_lengths_nm(spiral)) / 1000


# OCTAGON
# The octagon is the square spiral with every corner but the outer one cut by a 45 degree side. Its orthogonal sides
# lie on the square spiral's lines, so n, w, s, d_in, d_out and the leads mean the same for both shapes. A diagonal
# edge lies on x + y or x - y equal to a multiple of the grid, so every vertex is on the grid and every diagonal is
# exactly 45 degrees. A diagonal is therefore drawn about w sqrt 2 wide and ceil(s sqrt 2) apart along the axes.

def snap_up_nm(value):
    return math.ceil(value / GRID_NM - 1e-9) * GRID_NM


def snap_nm(value):
    return round(value / GRID_NM) * GRID_NM


def diagonal_width_nm(spiral):
    """Width of a diagonal side measured along an axis; its true width is this over sqrt 2.

    It is rounded to the nearest grid step and kept one step below the widest diagonal that Slt.c allows. A 135 degree
    bend between a side exactly at Slt.c and a diagonal less than a grid step narrower leaves slivers in the kit's
    sized Slt.c check, which it flags.
    """
    w, _, _ = spiral.nm()
    widest = math.floor(drc_rule("Slt.c") * 1000 * math.sqrt(2) / GRID_NM) * GRID_NM - GRID_NM
    return min(snap_nm(w * math.sqrt(2)), widest)


def diagonal_space_nm(spiral):
    _, s, _ = spiral.nm()
    return snap_up_nm(s * math.sqrt(2))


def corner_normal(k):
    """Outward normal of the cut at corner k, between side k - 1 and side k, as a pair of +1 or -1."""
    before, after = DIRECTIONS[(k - 1) % 4], DIRECTIONS[k % 4]
    return (before[0] - after[0], before[1] - after[1])


def corner_cuts_nm(spiral):
    """Inner edge of the cut at every corner k = 0 .. sides - 1, as the constant of normal . (x, y).

    Corner 0 lies before the inner end and only places the via pad. Each cut takes L / (2 + sqrt 2) off both sides
    that meet there, which makes a regular octagon of a square of side L. The first four are snapped to the grid,
    and each one further out lies exactly one diagonal pitch out, so every space between diagonals is the same.
    """
    w, s, d_in = spiral.nm()
    pitch = w + s
    diagonal = diagonal_width_nm(spiral)
    diagonal_pitch = diagonal + diagonal_space_nm(spiral)
    corners = square_corners_nm(spiral)
    cuts = []
    for k in range(spiral.sides):
        if k >= 4:
            cuts.append(cuts[k - 4] + diagonal_pitch)
            continue
        side = d_in + w + (k // 2 + (k - 1) // 2) * pitch / 2  # mean of sides k - 1 and k
        a, b = corner_normal(k)
        centre = a * corners[k][0] + b * corners[k][1] - side / (2 + math.sqrt(2))
        cuts.append(snap_nm(centre - diagonal / 2))
    return cuts


def octagon_start_nm(spiral):
    """x of the inner end: the via pad starts where it clears the turn that passes below its lower left corner."""
    cut = corner_cuts_nm(spiral)[0] + diagonal_width_nm(spiral)
    return max(0, snap_up_nm(-cut))


def _meet(first, second):
    """Crossing of two lines a x + b y = c."""
    (a1, b1, c1), (a2, b2, c2) = first, second
    det = a1 * b2 - a2 * b1
    return ((c1 * b2 - c2 * b1) / det, (a1 * c2 - a2 * c1) / det)


def octagon_lines_nm(spiral, offset):
    """Lines of every drawn segment, each a x + b y = c with (a, b) its outward normal, shifted by offset.

    offset is -1 for the inner edges, 0 for the centreline and +1 for the outer edges.
    """
    w, _, _ = spiral.nm()
    diagonal = diagonal_width_nm(spiral)
    corners = square_corners_nm(spiral)
    cuts = corner_cuts_nm(spiral)
    lines = []
    for k in range(spiral.sides):
        if k:
            a, b = corner_normal(k)
            lines.append((a, b, cuts[k] + (offset + 1) * diagonal / 2))
        dx, dy = DIRECTIONS[k % 4]
        a, b = dy, -dx
        lines.append((a, b, a * corners[k][0] + b * corners[k][1] + offset * w / 2))
    return lines


def octagon_chain_nm(spiral, offset):
    """Vertices of one edge of the octagon's trace (or of its centreline), from the inner end to the outer end.

    The chain starts on the via pad's left edge, or on its centre for the centreline, and ends at the outer corner
    of the square spiral, where the lead carries on.
    """
    w, _, _ = spiral.nm()
    lines = octagon_lines_nm(spiral, offset)
    start = octagon_start_nm(spiral) + (w / 2 if offset == 0 else 0)
    points = [_meet((-1, 0, -start), lines[0])]
    for first, second in zip(lines[:-1], lines[1:]):
        points.append(_meet(first, second))
    end = square_corners_nm(spiral)[-1]
    dx, dy = DIRECTIONS[(spiral.sides - 1) % 4]
    points.append(_meet((dx, dy, dx * end[0] + dy * end[1]), lines[-1]))
    return points


def octagon_centreline_nm(spiral):
    return octagon_chain_nm(spiral, 0)


def octagon_outline_nm(spiral):
    """The trace as one polygon on the grid: the inner edge outwards, then the outer edge back."""
    points = octagon_chain_nm(spiral, -1) + octagon_chain_nm(spiral, 1)[::-1]
    return [(round(x), round(y)) for x, y in points]


def octagon_problems(spiral):
    """Reasons why the octagon cannot be drawn as requested; empty when it can."""
    w, _, _ = spiral.nm()
    problems = []
    for name, offset in (("inner", -1), ("outer", 1)):
        points = octagon_chain_nm(spiral, offset)
        lines = octagon_lines_nm(spiral, offset)
        for k, (first, second) in enumerate(zip(points[:-1], points[1:])):
            a, b, _ = lines[k]
            # Travel is the outward normal turned left
            along = (second[0] - first[0]) * -b + (second[1] - first[1]) * a
            if along < GRID_NM * max(abs(a), abs(b)) - 1e-6:
                problems.append(f"segment {k} has its {name} edge {along / 1000:g} um long")
    pad_end = octagon_start_nm(spiral) + w
    inner_end = octagon_chain_nm(spiral, -1)[1][0]
    if pad_end > inner_end + 1e-6:
        problems.append(f"the via pad reaches x = {pad_end / 1000:g} um, past the first corner's cut at "
                        f"{inner_end / 1000:g} um, so d_in is too small for w")
    return problems


# FORMULA
# The search runs on the formula, with d_in continuous from 0 and sizes in um on numpy arrays or floats. Its length is
# the drawing's without the grid: exact for the square and within the snapping of the cuts for the octagon.

def formula_sides(n):
    """The square spiral's sides, 4n, as integers."""
    return np.rint(np.asarray(n) * 4).astype(int)


def _plain(value):
    """A float for scalar input, the array otherwise."""
    return value[()] if isinstance(value, np.ndarray) else value


def _floor_half_sum(sides):
    """Sum of floor(k / 2) for k below sides."""
    half = sides // 2
    return half * (half - 1) + (sides % 2) * half


def _cut_sum(sides, d, pitch):
    """Sum of the octagon's centreline cuts at the corners 0 .. sides - 1 of the square spiral."""
    quarter, rest = sides // 4, sides % 4
    steps = 2 * quarter * (quarter - 1) + rest * quarter  # sum of k // 4
    phases = 6 * quarter + rest * (rest - 1) // 2  # sum of k % 4
    return (sides * (d - pitch / 2) + phases * pitch / 2) / (2 + math.sqrt(2)) + (2 - math.sqrt(2)) * pitch * steps


def formula_length_um(shape, n, w, s, d_in):
    """Length of the turns in um as a continuous function of d_in, from the inner end to the outer corner."""
    if shape not in SHAPES:
        raise GeometryError(f"shape {shape!r} is not one of {', '.join(SHAPES)}")
    sides = formula_sides(n)
    pitch = np.asarray(w) + s
    d = np.asarray(d_in) + w
    length = sides * d + pitch * _floor_half_sum(sides)
    if shape == "octagon":
        first_cut = (d - pitch / 2) / (2 + math.sqrt(2))
        start = np.maximum(0, w + first_cut - np.asarray(w) / math.sqrt(2))
        length = length - start - (2 - math.sqrt(2)) * (_cut_sum(sides, d, pitch) - first_cut)
    return _plain(length)


def formula_outer_um(n, w, s):
    """d_out - d_in in um, the same for both shapes."""
    sides = formula_sides(n)
    pitch = np.asarray(w) + s
    right, up, left, down = ((sides + 3 - k) // 4 for k in range(4))  # sides run right, up, left, down in turn
    steps = np.maximum(right - 1 + left, up - 1 + down)
    outer = 2 * np.asarray(w) + pitch * steps
    return _plain(outer)


def formula_crossings(n):
    """Turns that the underpass crosses: the sides that run right after the first."""
    sides = formula_sides(n)
    crossings = (sides + 3) // 4 - 1
    return _plain(crossings)

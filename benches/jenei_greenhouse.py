import argparse
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from dubtank.inductor import geometry, greenhouse, jenei
from dubtank.inductor.geometry import Spiral
from dubtank.layout.spiral import check_request
from dubtank.pending import read_pending
from dubtank.stack import load_stack

COMMAND = "python3 benches/jenei_greenhouse.py --out doc/jenei_greenhouse.md"
CHECK = "invariant:jenei_within_10pct_of_greenhouse"
LIMIT = 0.10

# GRID
GEOMETRIES = (  # n, w, s, d_in in um; every shape in geometry.SHAPES takes the same sizes
    (1, 2, 2, 40),
    (1, 30, 5, 150),
    (1.5, 10, 5, 100),
    (2, 5, 2, 200),
    (2.5, 2, 2, 150),
    (2.5, 10, 5, 40),
    (3.25, 10, 5, 100),
    (4, 2, 2, 80),
    (4, 30, 5, 40),
    (4.75, 5, 5, 60),
    (6, 2, 2, 100),
    (6, 10, 5, 40),
)


@dataclass(frozen=True)
class Point:
    spiral: Spiral
    jenei: float  # H
    greenhouse: float  # H

    @property
    def name(self):
        spiral = self.spiral
        return f"{spiral.shape}_n{spiral.n:g}_w{spiral.w:g}_s{spiral.s:g}_d{spiral.d_in:g}"

    @property
    def key(self):
        return f"{CHECK}:{self.name}"

    @property
    def error(self):
        return abs(self.jenei - self.greenhouse) / self.greenhouse

    def figure(self):
        return (f"Jenei {self.jenei * 1e9:.4g} nH against Greenhouse {self.greenhouse * 1e9:.4g} nH, "
                f"{(self.jenei / self.greenhouse - 1) * 100:+.3g}%")


def spirals():
    return [Spiral(shape, n=n, w=w, s=s, d_in=d_in) for shape in geometry.SHAPES for n, w, s, d_in in GEOMETRIES]


def evaluate(thickness):
    points = []
    for spiral in spirals():
        check_request(spiral)
        points.append(Point(spiral, jenei.inductance(spiral, thickness), greenhouse.inductance(spiral, thickness)))
    return points


def misses(points):
    return {point.key: point.figure() for point in points if not point.error <= LIMIT}


def judge(points, pending):
    """Problems with the pending list: a miss without a row, or a row for a point that passes or is not in the grid."""
    missed = misses(points)
    known = {point.key for point in points}
    problems = [f"{key} is not listed in signoff/pending: {figure}"
                for key, figure in missed.items() if key not in pending]
    for key in pending:
        if not key.startswith(f"{CHECK}:"):
            continue
        if key not in known:
            problems.append(f"{key} is listed in signoff/pending but is not in the grid")
        elif key not in missed:
            problems.append(f"{key} is listed in signoff/pending but now passes")
    return problems


def pending_rows(points):
    """The rows that signoff/pending must hold for the misses, one per line."""
    return "".join(f"{key:<44} {figure}; Jenei's d+ and constants are those of a square spiral\n"
                   for key, figure in misses(points).items())


# REPORT

def report(points, thickness):
    missed = misses(points)
    counts = {shape: sum(point.spiral.shape == shape for point in points) for shape in geometry.SHAPES}
    outside = {shape: sum(point.spiral.shape == shape and point.key in missed for point in points)
               for shape in geometry.SHAPES}
    spread = {}
    for shape in geometry.SHAPES:
        low = [(point.greenhouse - point.jenei) / point.greenhouse * 100 for point in points
               if point.spiral.shape == shape]
        spread[shape] = f"{min(low):.2g} to {max(low):.3g}%"
    paragraphs = [
        "Jenei's closed form gives the spiral's Ls in the model and in the search. The Greenhouse summation adds the "
        "self inductance of every drawn segment and the signed mutual inductance of every pair of segments, exact "
        "for parallel pairs at the strips' geometric mean distance and by the general filament formula for the "
        "octagon's 45 degree pairs. Both take the drawn spiral of the generator, Jenei through the drawn length.",
        f"Jenei must lie within {LIMIT * 100:g}% of Greenhouse at every grid point. A point outside is a listed "
        "miss with a row in signoff/pending, and tests/test_jenei_greenhouse.py fails on a miss without a row or a "
        "row without a miss.",
        f"The grid holds {len(GEOMETRIES)} geometries of each shape with the TopMetal2 thickness of the kit "
        f"({thickness * 1e6:g} um). {outside['square']} of {counts['square']} squares and {outside['octagon']} of "
        f"{counts['octagon']} octagons lie outside. Jenei reads below Greenhouse by {spread['square']} for the "
        f"squares and by {spread['octagon']} for the octagons. Its d+ and its constants are those of a square "
        "spiral (binary-search paper, Section 2), and the octagon enters it only through its shorter drawn length. "
        "The search and the optimiser run on Jenei, so an octagon that they size for L0 is drawn with more "
        "inductance than L0, by about the figure in the table.",
    ]
    lines = [f"<!-- Generated by {COMMAND}; do not edit. -->", "# Jenei against Greenhouse", ""]
    for paragraph in paragraphs:
        lines += [textwrap.fill(paragraph, 118), ""]
    lines += [
        f"    {COMMAND}",
        "",
        "| shape | n | w (um) | s (um) | d_in (um) | Jenei (nH) | Greenhouse (nH) | Jenei / Greenhouse - 1 (%) "
        "| within 10% |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        spiral = point.spiral
        lines.append(f"| {spiral.shape} | {spiral.n:g} | {spiral.w:g} | {spiral.s:g} | {spiral.d_in:g} "
                     f"| {point.jenei * 1e9:.4f} | {point.greenhouse * 1e9:.4f} "
                     f"| {(point.jenei / point.greenhouse - 1) * 100:+.2f} "
                     f"| {'no' if point.key in missed else 'yes'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/jenei_greenhouse.py")
    parser.add_argument("--out", type=Path, required=True, help="the report, doc/jenei_greenhouse.md")
    parser.add_argument("--rows", action="store_true", help="print the pending rows of the misses instead")
    args = parser.parse_args(argv)

    try:
        thickness = load_stack().t_tm2
        points = evaluate(thickness)
        problems = judge(points, read_pending())
    except (OSError, ValueError) as error:
        print(f"jenei_greenhouse: {error}", file=sys.stderr)
        return 1
    if args.rows:
        print(pending_rows(points), end="")
        return 0

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report(points, thickness))
    print(f"jenei_greenhouse: {len(points)} points, {len(misses(points))} outside {LIMIT * 100:g}%: {args.out}")
    for problem in problems:
        print(f"jenei_greenhouse: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

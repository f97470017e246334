import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass, replace
from pathlib import Path

from dubtank.inductor import geometry, subckt
from dubtank.inductor.geometry import Spiral
from dubtank.inductor.resonance import q_at, self_resonance
from dubtank.inductor.yue import load_substrate, spiral_model
from dubtank.layout.spiral import check_request
from dubtank.pending import judge as pending_problems
from dubtank.pending import read_pending
from dubtank.sim import SimError, read_figures, run_deck
from dubtank.stack import load_stack

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python3 benches/q_invariant.py --out doc/q_invariant.md"
RUN_FOLDER = Path("build/q_invariant")

Q_CHECK = "invariant:q_within_5pct_of_ac"
SRF_CHECK = "invariant:srf_where_q_crosses_zero"
LIMIT = 0.05

# GRID
GEOMETRIES = (  # n, w, s, d_in in um; every shape in geometry.SHAPES takes the same sizes
    (1, 10, 5, 250),
    (1, 30, 5, 150),
    (2.5, 2, 2, 150),
    (2.5, 10, 5, 40),
    (4, 2, 2, 80),
    (4, 30, 5, 40),
)
TEMPERATURES = (27.0, 85.0)
RTM2 = 1.0
FRACTIONS = (0.1, 0.3, 0.5, 0.7)  # of each spiral's own closed-form self-resonance
SWEEP = (0.8, 1.25, 91)  # start and stop as fractions of the self-resonance, points


@dataclass(frozen=True)
class QPoint:
    name: str
    spiral: Spiral
    temp_c: float
    fraction: float
    f: float
    q_closed: float
    q_ac: float = math.nan

    @property
    def error(self):
        if self.q_closed == 0 or not math.isfinite(self.q_ac):
            return math.inf
        return abs(self.q_ac - self.q_closed) / abs(self.q_closed)

    @property
    def key(self):
        return f"{Q_CHECK}:{self.name}"

    def figure(self):
        return f"Q {self.q_ac:.4g} in AC against {self.q_closed:.4g} closed form, {self.error * 100:.3g}% apart"


@dataclass(frozen=True)
class Resonance:
    name: str
    spiral: Spiral
    temp_c: float
    f_closed: float
    f_ac: float = math.nan  # nan when Im(Z) does not fall through zero within the sweep

    @property
    def error(self):
        if not math.isfinite(self.f_ac):
            return math.inf
        return abs(self.f_ac - self.f_closed) / self.f_closed

    @property
    def key(self):
        return f"{SRF_CHECK}:{self.name}"

    def figure(self):
        if not math.isfinite(self.f_ac):
            return (f"Im(Z) does not fall through zero between {SWEEP[0]:g} and {SWEEP[1]:g} times the closed-form "
                    f"{self.f_closed / 1e9:.4g} GHz")
        return (f"{self.f_ac / 1e9:.5g} GHz in AC against {self.f_closed / 1e9:.5g} GHz closed form, "
                f"{self.error * 100:.3g}% apart")


# NAMES

def token(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def spiral_name(spiral):
    return f"{spiral.shape}_n{token(spiral.n)}_w{token(spiral.w)}_s{token(spiral.s)}_d{token(spiral.d_in)}"


def resonance_name(spiral, temp_c):
    return f"{spiral_name(spiral)}_t{token(temp_c)}"


def point_name(spiral, temp_c, fraction):
    return f"{resonance_name(spiral, temp_c)}_f{token(fraction)}"


def spirals():
    return [Spiral(shape, n=n, w=w, s=s, d_in=d_in) for shape in geometry.SHAPES for n, w, s, d_in in GEOMETRIES]


# CLOSED FORM

def plan(stack, substrate):
    """Closed-form self-resonance of every spiral at each temperature and Q at the fractions of it."""
    resonances, points = [], []
    for spiral in spirals():
        check_request(spiral)
        for temp_c in TEMPERATURES:
            f_srf = self_resonance(spiral, stack, substrate, temp_c, RTM2)
            resonances.append(Resonance(resonance_name(spiral, temp_c), spiral, temp_c, f_srf))
            for fraction in FRACTIONS:
                f = fraction * f_srf
                q = q_at(spiral, stack, substrate, f, temp_c, RTM2)
                points.append(QPoint(point_name(spiral, temp_c, fraction), spiral, temp_c, fraction, f, q))
    return resonances, points


# DECK

def cell(name, spiral, f, temp_c, stack, substrate):
    """The spiral's extracted netlist with the inductor2 instance taken at f instead of the design frequency."""
    text = subckt.extracted(name, spiral, stack, substrate, COMMAND, "the request")
    design = subckt.instance("XL1", ("LA", "LB", "VSS"), spiral, spiral_model(spiral, stack, substrate))
    here = subckt.instance("XL1", ("LA", "LB", "VSS"), spiral,
                           spiral_model(spiral, stack, substrate, f=f, temp_c=temp_c, rtm2=RTM2))
    if text.count(design + "\n") != 1:
        raise SimError(f"{name}: the extracted netlist has no single inductor2 instance to retake at {f:g} Hz")

    # Drop the generator line, which names a re-measured GDS that these cells do not have
    body = text.split("\n", 1)[1].replace(design + "\n", here + "\n")
    return f"* Extracted netlist of the request, inductor2 taken at {f:.7g} Hz\n" + body


def sweep(resonance):
    start, stop, count = SWEEP
    low, high = start * resonance.f_closed, stop * resonance.f_closed
    return [low + index * (high - low) / (count - 1) for index in range(count)]


def sweep_figure(resonance, index):
    return f"zi_{resonance.name}_{index}"


def q_figure(point):
    return f"q_{point.name}"


def deck(temp_c, resonances, points, stack, substrate):
    """One ngspice deck for a temperature: each point and resonance its own cell, LB grounded, LA driven by 1 A."""
    lines = [f"q_invariant at {temp_c:g} C: closed-form Q and self-resonance against AC",
             f".temp {temp_c:g}",
             f".param rtm2={RTM2:g}",
             subckt.model_library(stack)]

    # CELLS
    items = [(point, point.f) for point in points] + [(resonance, resonance.f_closed) for resonance in resonances]
    for item, f in items:
        lines.append(cell(item.name, item.spiral, f, temp_c, stack, substrate))
        lines.append(f"X{item.name} {item.name} 0 0 {item.name}")
        lines.append(f"I{item.name} 0 {item.name} dc 0 ac 1")

    # ANALYSES
    lines += [".control", "version -s"]
    for point in points:
        lines.append(f"ac lin 1 {point.f:.9e} {point.f:.9e}")
        lines.append(f"let {q_figure(point)} = imag(v({point.name})) / real(v({point.name}))")
        lines.append(f"print {q_figure(point)}")
    for resonance in resonances:
        frequencies = sweep(resonance)
        lines.append(f"ac lin {len(frequencies)} {frequencies[0]:.9e} {frequencies[-1]:.9e}")
        for index in range(len(frequencies)):
            lines.append(f"let {sweep_figure(resonance, index)} = imag(v({resonance.name}))[{index}]")
            lines.append(f"print {sweep_figure(resonance, index)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# AC RESULTS

def crossing(frequencies, values):
    """Where values first fall from above zero to zero or below, by linear interpolation; nan if they never do."""
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before > 0 >= after:
            f0, f1 = frequencies[index - 1], frequencies[index]
            return f0 + (f1 - f0) * before / (before - after)
    return math.nan


def read_run(output, resonances, points, source):
    """The AC values of one run, strictly: every figure once and finite, or SimError."""
    names = [q_figure(point) for point in points]
    names += [sweep_figure(resonance, index) for resonance in resonances for index in range(SWEEP[2])]
    figures = read_figures(output, names, source)

    measured_points = [replace(point, q_ac=figures[q_figure(point)]) for point in points]
    measured_resonances = []
    for resonance in resonances:
        values = [figures[sweep_figure(resonance, index)] for index in range(SWEEP[2])]
        f_ac = crossing(sweep(resonance), values)
        measured_resonances.append(replace(resonance, f_ac=f_ac))
    return measured_resonances, measured_points


def ngspice_version(output, source):
    match = re.search(r"\bngspice-(\S+)", output)
    if not match:
        raise SimError(f"{source}: ngspice printed no version")
    return match.group(1)


def simulate(folder, stack, substrate):
    """Closed form and AC of the whole grid, one ngspice run per temperature in folder/t<temp>."""
    resonances, points = plan(stack, substrate)
    measured_resonances, measured_points, versions = [], [], set()
    for temp_c in TEMPERATURES:
        here = [resonance for resonance in resonances if resonance.temp_c == temp_c]
        at = [point for point in points if point.temp_c == temp_c]
        run = Path(folder) / f"t{token(temp_c)}"
        output = run_deck(deck(temp_c, here, at, stack, substrate), run)
        versions.add(ngspice_version(output, run / "run.log"))
        done_resonances, done_points = read_run(output, here, at, run / "run.log")
        measured_resonances += done_resonances
        measured_points += done_points
    return measured_resonances, measured_points, ", ".join(sorted(versions))


# JUDGEMENT

def worst(items):
    return max(items, key=lambda item: item.error)


def misses(resonances, points):
    """Key and figure of every point and resonance outside LIMIT."""
    return {item.key: item.figure() for item in list(points) + list(resonances) if not item.error <= LIMIT}


def judge(resonances, points, pending):
    items = list(points) + list(resonances)
    return pending_problems(misses(resonances, points), {item.key for item in items}, pending, (Q_CHECK, SRF_CHECK))


# REPORT

def report(resonances, points, version, run):
    q_worst, srf_worst = worst(points), worst(resonances)
    missed = misses(resonances, points)
    shapes = " and ".join(geometry.SHAPES)
    temperatures = " and ".join(f"{temp_c:g}" for temp_c in TEMPERATURES)
    fractions = ", ".join(f"{fraction:g}" for fraction in FRACTIONS[:-1]) + f" and {FRACTIONS[-1]:g}"
    paragraphs = [
        "The closed-form Q of the Yue model must agree with an ngspice AC run of the spiral's extracted netlist. Each "
        "grid point is its own instance with inductor2 taken at the point's frequency, so Rs follows the skin depth "
        "as in the closed form. LB is grounded and LA is driven by a 1 A AC current source, so Z is V(LA) and Q is "
        "Im(Z) / Re(Z).",
        "The self-resonance is the lowest frequency where the closed-form Q falls to zero (circular-inductor paper, "
        f"Section 4). In AC it is where Im(Z) falls through zero, interpolated linearly in a {SWEEP[2]}-point sweep "
        f"from {SWEEP[0]:g} to {SWEEP[1]:g} times the closed-form value, with Rs taken at that value.",
        f"Every Q and every self-resonance must lie within {LIMIT * 100:g}% of the closed form. "
        "tests/test_q_invariant.py runs the same grid and fails on a miss that signoff/pending does not list.",
        "The check covers the closed-form Q and self-resonance, the netlist writer and the inductor2 model library. "
        "Both sides take Ls, Rs and the shunt values from the same Yue model, so a wrong value there passes it. Ls is "
        "compared with the Greenhouse summation of the drawn segments in doc/jenei_greenhouse.md, and the element "
        "values by tests/test_yue.py.",
        f"The grid holds {len(GEOMETRIES)} geometries of each shape ({shapes}) at {temperatures} C with rtm2 = "
        f"{RTM2:g}, and Q is taken at {fractions} of each spiral's own self-resonance. The figures were made with "
        f"ngspice-{version}, one run per temperature in {run}, by the command below.",
    ]
    lines = [f"<!-- Generated by {COMMAND}; do not edit. -->", "# Q invariant", ""]
    for paragraph in paragraphs:
        lines += [textwrap.fill(paragraph, 118), ""]
    lines += [
        f"    {COMMAND}",
        "",
        "## Summary",
        "",
        "| check | items | misses | worst | at |",
        "|---|---|---|---|---|",
        f"| Q | {len(points)} | {sum(key.startswith(Q_CHECK) for key in missed)} | {q_worst.error * 100:.3g}% "
        f"| {q_worst.name} |",
        f"| self-resonance | {len(resonances)} | {sum(key.startswith(SRF_CHECK) for key in missed)} "
        f"| {srf_worst.error * 100:.3g}% | {srf_worst.name} |",
        "",
        "## Self-resonance",
        "",
        "| shape | n | w (um) | s (um) | d_in (um) | temp (C) | closed form (GHz) | AC (GHz) | error (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for item in resonances:
        spiral = item.spiral
        lines.append(f"| {spiral.shape} | {spiral.n:g} | {spiral.w:g} | {spiral.s:g} | {spiral.d_in:g} "
                     f"| {item.temp_c:g} | {item.f_closed / 1e9:.6g} | {item.f_ac / 1e9:.6g} "
                     f"| {item.error * 100:.2g} |")
    lines += [
        "",
        "## Q",
        "",
        "| shape | n | w (um) | s (um) | d_in (um) | temp (C) | f / f_srf | f (GHz) | Q closed form | Q AC "
        "| error (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for item in points:
        spiral = item.spiral
        lines.append(f"| {spiral.shape} | {spiral.n:g} | {spiral.w:g} | {spiral.s:g} | {spiral.d_in:g} "
                     f"| {item.temp_c:g} | {item.fraction:g} | {item.f / 1e9:.4g} | {item.q_closed:.6g} "
                     f"| {item.q_ac:.6g} | {item.error * 100:.2g} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/q_invariant.py")
    parser.add_argument("--out", type=Path, required=True, help="the report, doc/q_invariant.md")
    parser.add_argument("--run", type=Path, default=RUN_FOLDER, help="folder of the ngspice runs")
    args = parser.parse_args(argv)

    try:
        stack = load_stack()
        resonances, points, version = simulate(args.run, stack, load_substrate(stack))
    except (OSError, ValueError, SimError) as error:
        print(f"q_invariant: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report(resonances, points, version, args.run))
    print(f"q_invariant: {len(points)} Q points, {len(resonances)} self-resonances, "
          f"{len(misses(resonances, points))} outside {LIMIT * 100:g}%: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

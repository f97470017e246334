import argparse
import datetime
import os
import subprocess
import sys
import textwrap
import time
from pathlib import Path

from dubtank.inductor import geometry, greenhouse, jenei
from dubtank.inductor.geometry import Spiral
from dubtank.inductor.optimize import (Range, Sweep, Target, figures, load_process, optimize, sweep_grid,
                                       sweep_scalar)
from dubtank.stack import load_stack
from dubtank.vco.tank import design_tank

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python3 benches/optimiser_study.py --out doc/optimiser_study.md"
REPEATS = 3  # timings are the best of this many

# The binary-search paper, Section 5: 8 nH at 1.6 GHz within 400 um by 400 um
EXAMPLE = Target(l0=8e-9, f=1.6e9, d_out_max=400, srf_ratio=1)
RUNS = {
    "w = 15 um, s = 5 um": Sweep(Range(1, 20, 0.25), Range(15, 15, 1), Range(5, 5, 1)),
    "n, w and s free": Sweep(Range(1, 20, 0.25), Range(1, 20, 1), Range(1, 20, 1)),
}
PAPER = {  # (n, w, s, d_out, Q, time) as printed; None where the paper gives no figure
    "w = 15 um, s = 5 um": {"genetic algorithm": (None, 15, 5, 300, 5.24, None),
                            "paper's BSA": (None, 15, 5, 301, 5.21, "14 ms")},
    "n, w and s free": {"genetic algorithm": (4, 12.2, 3.2, 344.7, 5.8, None),
                        "paper's BSA": (4, 13, 3, 343.3, 6.0, "7 s")},
}
SPEED_SPIRALS = ((2, 10, 5, 100), (6, 5, 5, 50))


def best_time(function, *args):
    times = []
    for _ in range(REPEATS):
        start = time.perf_counter()
        result = function(*args)
        times.append(time.perf_counter() - start)
    return min(times), result


def run_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=False).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True, check=False).stdout.strip()
    state = "with uncommitted changes" if dirty else "clean"
    return (f"commit {commit} ({state}), {datetime.date.today().isoformat()}, {os.cpu_count()} cores, "
            f"Python {sys.version.split()[0]}")


def value(number, form):
    return "-" if number is None else format(number, form)


# EXAMPLE

def example(process, thickness):
    rows, timings, bests = [], [], {}
    for label, sweep in RUNS.items():
        grid_time, result = best_time(optimize, EXAMPLE, sweep, process)
        scalar_time, scalar = best_time(optimize, EXAMPLE, sweep, process, "square", True)
        same = [(d.n, d.w, d.s, d.d_in) for d in (scalar.best, result.best)]
        if same[0] != same[1] or abs(scalar.best.q / result.best.q - 1) > 1e-12:
            raise RuntimeError(f"{label}: the scalar loop found {scalar.best}, the grid {result.best}")
        for name, (n, w, s, d_out, q, took) in PAPER[label].items():
            rows.append(f"| {label} | {name} | {value(n, 'g')} | {w:g} | {s:g} | - | {d_out:g} | 8 | - | {q:.3g} "
                        f"| {took or '-'} |")
        best = result.best
        ls_greenhouse = greenhouse.inductance(best.spiral(), thickness)
        rows.append(f"| {label} | ours | {best.n:g} | {best.w:g} | {best.s:g} | {best.d_in:.3f} | {best.d_out:.3f} "
                    f"| {best.ls * 1e9:.3f} | {ls_greenhouse * 1e9:.3f} | {best.q:.3g} | {grid_time * 1e3:.1f} ms |")
        timings.append((label, result.points, result.evaluations, grid_time, scalar_time))
        bests[label] = best
    return rows, timings, bests


def paper_design_in_our_model(process, thickness):
    """The paper's free-run design (n 4, w 13, s 3, d_out 343.3 um) under our drawing and model."""
    n, w, s, d_out = 4, 13, 3, 343.3
    d_in = round(d_out - geometry.formula_outer_um(n, w, s), 3)
    length = geometry.formula_length_um("square", n, w, s, d_in)
    ls = jenei.jenei_ls(n, w, s, length, process.thickness)
    _, _, q = figures(process, "square", n, w, s, d_in, EXAMPLE.f, ls)
    ls_greenhouse = greenhouse.inductance(Spiral("square", n, w, s, d_in), thickness)
    return d_in, ls, ls_greenhouse, q


# SPEED

def speed(kit_thickness):
    rows = []
    for shape in geometry.SHAPES:
        for n, w, s, d_in in SPEED_SPIRALS:
            spiral = Spiral(shape, n, w, s, d_in)
            count = 200
            jenei_time, _ = best_time(lambda: [jenei.inductance(spiral, kit_thickness) for _ in range(count)])
            length = geometry.length_um(spiral)
            formula_time, _ = best_time(lambda: [jenei.jenei_ls(n, w, s, length, kit_thickness)
                                                 for _ in range(count)])
            greenhouse_time, _ = best_time(lambda: [greenhouse.inductance(spiral, kit_thickness)
                                                    for _ in range(count)])
            rows.append(f"| {shape} | {n:g} | {w:g} | {s:g} | {d_in:g} | {formula_time / count * 1e6:.1f} "
                        f"| {jenei_time / count * 1e6:.1f} | {greenhouse_time / count * 1e6:.0f} "
                        f"| {greenhouse_time / formula_time:.0f} |")
    return rows


def tank_rows(report):
    rows = []
    for rank, design in enumerate([report["best"]] + report["runners_up"], 1):
        f_srf = "-" if design["f_srf_hz"] is None else f"{design['f_srf_hz'] / 1e9:.3g}"
        rows.append(f"| {design['shape']} | {rank} | {design['n']:g} | {design['w_um']:g} | {design['s_um']:g} "
                    f"| {design['d_in_um']:.3f} | {design['d_out_um']:.3f} | {design['ls_drawn_h'] * 1e9:.4f} "
                    f"| {design['ls_greenhouse_h'] * 1e9:.4f} | {design['rs_ohm']:.3g} | {design['q_drawn']:.3g} "
                    f"| {f_srf} |")
    return rows


# REPORT

def report():
    stack = load_stack()
    process = load_process("paper_example")
    thickness = process.thickness
    example_rows, timings, bests = example(process, thickness)
    fixed, free = (bests[label] for label in RUNS)
    fixed_paper, free_paper = (PAPER[label]["paper's BSA"] for label in RUNS)
    d_in, ls, ls_greenhouse, q = paper_design_in_our_model(process, thickness)
    speed_rows = speed(stack.t_tm2)
    tanks = {shape: design_tank(shape=shape) for shape in geometry.SHAPES}
    tank = tanks["square"]["target"]

    lines = [f"<!-- Generated by {COMMAND}; do not edit. -->", "# Optimiser study", ""]

    def paragraph(text):
        lines.extend([textwrap.fill(text, 118), ""])

    paragraph("The optimiser runs the binary search of the binary-search paper (Section 4) for d_in at every n, w "
              "and s of a grid and keeps the design of highest Q that meets the conditions. This note reproduces the "
              "paper's example, records the speed of the vectorised sweep and of Jenei's expression, and gives the "
              "first tank of the VCO. Nothing here gates CI. The figures come from one run of the command below "
              f"({run_name()}), and the timings are the best of {REPEATS} in one process.")
    lines += [f"    {COMMAND}", ""]

    lines += ["## The paper's example", ""]
    paragraph("The example asks for 8 nH at 1.6 GHz within 400 um by 400 um, on a process with 2 um aluminium, 5 um "
              "of oxide below the spiral, 1 um between the metals and a 10 ohm cm substrate "
              "(data/stacks/paper_example.toml, selected with --stack paper_example). The paper gives no metal "
              "resistivity and no C_sub or G_sub, so ours are assumptions, and it states no self-resonance bound, so "
              "the runs take a ratio of 1. n runs from 1 to 20 in quarter turns, and w and s from 1 to 20 um in "
              "1 um steps. Our Ls uses the drawn length of our square spiral, where the paper prints another "
              "expression for l.")
    lines += ["| run | source | n | w (um) | s (um) | d_in (um) | d_out (um) | Ls Jenei (nH) | Ls Greenhouse (nH) | Q "
              "| time |", "|---|---|---|---|---|---|---|---|---|---|---|"] + example_rows + [""]
    paragraph(f"With n, w and s free, our Q of {free.q:.3g} is {(free.q / free_paper[4] - 1) * 100:+.1f}% from the "
              f"paper's {free_paper[4]:g}, at {free.n:g} turns of {free.w:g} um with {free.s:g} um spaces in "
              f"{free.d_out:.1f} um. With w and s fixed, our best d_out is {fixed.d_out:.1f} um against the paper's "
              f"{fixed_paper[3]:g} um, and our Q is {(fixed.q / fixed_paper[4] - 1) * 100:+.1f}% from its "
              f"{fixed_paper[4]:g}. In our drawing no n holds 8 nH with w = 15 um and s = 5 um in a d_out of "
              f"{fixed_paper[3]:g} um by Jenei, so the paper's d_out or its length must be defined otherwise.")
    paragraph(f"Under our drawing and model, the paper's free design (n = 4, w = 13 um, s = 3 um, d_out = 343.3 um, "
              f"so d_in = {d_in:g} um) has {ls * 1e9:.3f} nH by Jenei and {ls_greenhouse * 1e9:.3f} nH by "
              f"Greenhouse, with Q = {q:.3g}.")

    lines += ["## Speed", ""]
    lines += ["| run | grid points | evaluations of Ls | vectorised (ms) | scalar loop (ms) | ratio |",
              "|---|---|---|---|---|---|"]
    for label, points, evaluations, grid_time, scalar_time in timings:
        lines.append(f"| {label} | {points} | {evaluations} | {grid_time * 1e3:.1f} | {scalar_time * 1e3:.1f} "
                     f"| {scalar_time / grid_time:.0f} |")
    lines.append("")
    paragraph("Both sweeps give the same design, and tests/test_optimize.py checks that they agree at every grid "
              "point. The count of evaluations is the gate (at most 11 per search and one more at the drawn d_in), "
              "and the times gate nothing.")
    lines += ["| shape | n | w (um) | s (um) | d_in (um) | Jenei from l (us) | Jenei with the drawn length (us) "
              "| Greenhouse (us) | Greenhouse / Jenei from l |", "|---|---|---|---|---|---|---|---|---|"]
    lines += speed_rows + [""]
    paragraph("Jenei from l is the expression alone, as the search evaluates it. With the drawn length it also walks "
              "the drawing, which for the octagon costs more than the expression. Greenhouse sums every pair of "
              "segments in numpy.")

    lines += ["## First tank of the VCO", ""]
    paragraph(f"specs/vco_core.toml asks for {tank['l0_h'] * 1e9:g} nH per side at {tank['f_hz'] / 1e9:g} GHz within "
              f"a d_out of {tank['d_out_max_um']:g} um, with the self-resonance at least {tank['srf_ratio']:g} times "
              "f, on the kit's stack at 27 C. n runs from 1 to 6 in quarter turns, w from 2 to 30 um and s from 2 to "
              "10 um in 1 um steps. Both shapes are listed with their runners-up. Ls, Rs and Q are the model of the "
              "drawn spiral at f, and the self-resonance is where its closed-form Q crosses zero.")
    lines += ["| shape | rank | n | w (um) | s (um) | d_in (um) | d_out (um) | Ls Jenei (nH) | Ls Greenhouse (nH) "
              "| Rs (ohm) | Q | f_srf (GHz) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for shape in geometry.SHAPES:
        lines += tank_rows(tanks[shape])
    lines.append("")
    square, octagon = tanks["square"]["best"], tanks["octagon"]["best"]
    paragraph(f"The square is the tank's shape. Its Q of {square['q_drawn']:.3g} is above the octagon's "
              f"{octagon['q_drawn']:.3g} in the same d_out, and Jenei sizes it closer to its Greenhouse inductance "
              f"({(square['ls_greenhouse_h'] / square['ls_drawn_h'] - 1) * 100:+.1f}% against "
              f"{(octagon['ls_greenhouse_h'] / octagon['ls_drawn_h'] - 1) * 100:+.1f}% for the octagon). "
              "Greenhouse's higher inductance lowers the tank's frequency by about half that figure, which the "
              "trim banks must cover.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/optimiser_study.py")
    parser.add_argument("--out", type=Path, required=True, help="the note, doc/optimiser_study.md")
    args = parser.parse_args(argv)
    text = report()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"optimiser_study: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

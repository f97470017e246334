import argparse
import os
import re
import sys
from pathlib import Path

from dubtank.sim import SimError, read_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pair_gm.sp"
CELLS = ROOT / "cells"
CELL = "hbt_pair_typ"  # the cell that pair_gm.sp names
OUT = "build/benches/pair_gm/CELL"

FIGURES = ("ic_p_ma", "ic_n_ma", "g_diff_ms", "g_hand_ms", "g_err_pct", "g_hand_re_ms", "g_re_err_pct",
           "g_diff_lf_ms", "c_node_ff", "g_core_ms", "c_node_core_ff")
DEVICE = re.compile(r"^XQ\d+\s+C([PN])\s+B\1\s+E\s+VSS\s+npn13G2\s+Nx=(\d+)\s*$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include .*$", re.MULTILINE)
PER_SIDE = re.compile(r"^let per_side = \d+$", re.MULTILINE)


def layout(cell):
    """Devices per side and Nx of a pair cell, from its schematic in cells/."""
    path = CELLS / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SimError(f"{path}: {error.strerror}") from error
    devices = DEVICE.findall(text)
    sides = {side: sum(1 for each, _ in devices if each == side) for side in "PN"}
    sizes = {int(nx) for _, nx in devices}
    if not devices or sides["P"] != sides["N"] or len(sizes) != 1:
        raise SimError(f"{path}: expected equal sides of npn13G2 of one Nx, found {sides['P']} and {sides['N']} "
                       f"devices of Nx {sorted(sizes)}")
    return sides["P"], sizes.pop()


def substitute(pattern, replacement, text, what):
    text, count = pattern.subn(replacement, text)
    if count != 1:
        raise SimError(f"{DECK}: expected one {what} line, found {count}")
    return text


def deck(cell, folder):
    """pair_gm.sp for cell, with the include path taken from the run folder."""
    per_side, _ = layout(cell)
    include = os.path.relpath(CELLS / f"{cell}.spice", Path(folder).resolve())
    text = DECK.read_text().replace(CELL, cell)
    text = substitute(INCLUDE, lambda _: f".include {include}", text, ".include")
    return substitute(PER_SIDE, f"let per_side = {per_side}", text, "per_side")


def run(cell, folder):
    folder = Path(folder)
    output = run_deck(deck(cell, folder), folder)
    return read_figures(output, FIGURES, folder / "run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pair_gm")
    parser.add_argument("cell", nargs="?", default=CELL)
    parser.add_argument("--out", default=OUT, help="run folder; CELL is replaced by the cell's name")
    arguments = parser.parse_args(argv)

    try:
        per_side, nx = layout(arguments.cell)
        figures = run(arguments.cell, arguments.out.replace("CELL", arguments.cell))
    except (OSError, SimError) as error:
        print(f"pair_gm: {error}", file=sys.stderr)
        return 1

    print(f"per_side = {per_side}")
    print(f"nx = {nx}")
    print(f"emitters_per_side = {per_side * nx}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

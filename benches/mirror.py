import math
import os
import re
import sys
from pathlib import Path

from dubtank.sim import SimError, read_figures
from dubtank.stack import NUMBER

CELL = "mirror_typ"  # the cell that mirror.sp names
SCHEMATIC = "cells/mirror_typ.spice"
SWEEP = "mirror_sweep.txt"  # mirror.sp's wrdata
COLUMNS = ("v-sweep", "v_tail", "ratio")
RANGE_V = (0.2, 0.6)
KNEE_DROP = 0.1
STEP = "mirror_step.txt"  # mirror.sp's wrdata of the step response
STEP_COLUMNS = ("time", "i_tail")
STEP_AT_S = 20e-9
STEP_END_S = 150e-9
STEP_RISE = (0.05, 0.2)  # the tail current's rise over its value before the step; mirror.sp adds a tenth of IREF
FINAL_SHARE = 0.1  # the run's last tenth gives the settled current
SETTLE_BAND = 0.02

SUBCKT = re.compile(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", re.MULTILINE | re.DOTALL | re.IGNORECASE)
REFERENCE = re.compile(r"^XM0\s+D0\s+X\s+VSS\s+VSS\s+sg13_lv_nmos\s+(.+?)\s*$", re.MULTILINE)
TAIL = re.compile(r"^XT\d+\s+TAIL\s+X\s+VSS\s+VSS\s+sg13_lv_nmos\s+(.+?)\s*$", re.MULTILINE)


def tail_units(path, cell=CELL):
    """N, the tail's unit count against the reference device, from the XT lines of the cell's schematic."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimError(f"{path}: {error.strerror}") from error
    bodies = [body for name, body in SUBCKT.findall(text) if name == cell]
    if len(bodies) != 1:
        raise SimError(f"{path}: expected one subcircuit {cell}, found {len(bodies)}")

    references = REFERENCE.findall(bodies[0])
    tails = TAIL.findall(bodies[0])
    if len(references) != 1 or not tails:
        raise SimError(f"{path}: expected one XM0 and some XT units in {cell}, found {len(references)} and "
                       f"{len(tails)}")
    units = {tuple(sorted(each.split())) for each in tails + references}
    if len(units) != 1:
        raise SimError(f"{path}: the XT units and XM0 differ in size ({len(units)} kinds), so their count is no ratio")
    return len(tails)


def read_table(path, columns, rising):
    """The rows of a wrdata file with the given header, each a list of finite numbers, column rising rising."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimError(f"{path}: {error.strerror}") from error
    if not lines or tuple(lines[0].split()) != columns:
        raise SimError(f"{path}: expected the columns {' '.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(columns) or not all(NUMBER.fullmatch(token) for token in tokens):
            raise SimError(f"{path}:{number}: expected {len(columns)} numbers, read {line.strip()!r}")
        values = [float(token) for token in tokens]
        if not all(math.isfinite(value) for value in values):
            raise SimError(f"{path}:{number}: {line.strip()!r} is not finite")
        if rows and values[rising] <= rows[-1][rising]:
            raise SimError(f"{path}:{number}: {columns[rising]} does not rise")
        rows.append(values)
    if len(rows) < 2:
        raise SimError(f"{path}: the table holds {len(rows)} points")
    return rows


def read_sweep(path):
    """Drain voltages and ratios of the DC sweep, in rising order of voltage."""
    rows = read_table(path, COLUMNS, 1)
    return [row[1] for row in rows], [row[2] for row in rows]


def interpolate(volts, ratios, at):
    if not volts[0] <= at <= volts[-1]:
        raise SimError(f"{at:g} V lies outside the sweep, {volts[0]:g} to {volts[-1]:g} V")
    for index in range(1, len(volts)):
        if volts[index] >= at:
            low, high = volts[index - 1], volts[index]
            return ratios[index - 1] + (ratios[index] - ratios[index - 1]) * (at - low) / (high - low)


def ratio_error(volts, ratios, units, low=RANGE_V[0], high=RANGE_V[1]):
    """Largest |ratio / N - 1| in percent from low to high, at the sweep's points and at both ends."""
    inside = [ratio for volt, ratio in zip(volts, ratios) if low < volt < high]
    inside += [interpolate(volts, ratios, low), interpolate(volts, ratios, high)]
    return max(abs(ratio / units - 1) for ratio in inside) * 100


def knee(volts, ratios, at, drop=KNEE_DROP):
    """Highest drain voltage below at where the ratio has fallen drop below its value at at."""
    reference = interpolate(volts, ratios, at)
    if reference <= 0:
        raise SimError(f"the tail current at {at:g} V is {reference:g} IREF, so no knee is defined")
    limit = reference * (1 - drop)
    below = [(volt, ratio) for volt, ratio in zip(volts, ratios) if volt < at] + [(at, reference)]
    for index in range(len(below) - 2, -1, -1):
        (low, low_ratio), (high, high_ratio) = below[index], below[index + 1]
        if low_ratio <= limit:
            return low + (high - low) * (limit - low_ratio) / (high_ratio - low_ratio)
    raise SimError(f"the tail current stays within {drop:.0%} of its value at {at:g} V down to "
                   f"{volts[0]:g} V, so the knee lies outside the sweep")


def read_step(path):
    """Times and tail currents of the step response, in rising order of time."""
    rows = read_table(path, STEP_COLUMNS, 0)
    return [row[0] for row in rows], [row[1] for row in rows]


def step_response(times, currents, at=STEP_AT_S, end=STEP_END_S):
    """Overshoot in percent of the step, settling time in s to SETTLE_BAND of it and the step over the current before
    it, for a step of either sense.

    The current before the step is the last sample at or before at, and the settled one the mean over the run's last
    FINAL_SHARE, which must itself lie within the band.
    """
    if len(times) < 2 or not times[0] <= at < times[-1]:
        raise SimError(f"the step at {at:g} s lies outside the run")
    if times[-1] < end * (1 - 1e-6):
        raise SimError(f"the run ends at {times[-1]:g} s, before {end:g} s")
    before = [current for time, current in zip(times, currents) if time <= at][-1]
    final_from = times[-1] - FINAL_SHARE * (times[-1] - at)
    final = [current for time, current in zip(times, currents) if time >= final_from]
    settled = sum(final) / len(final)
    step = settled - before
    if step == 0 or abs(step) < 1e-6 * max(abs(before), abs(settled)):
        raise SimError(f"the current does not step ({before:g} A before, {settled:g} A after)")
    band = SETTLE_BAND * abs(step)
    if max(final) - settled > band or settled - min(final) > band:
        raise SimError(f"the current still moves by more than {SETTLE_BAND:.0%} of the step in the run's last "
                       f"{FINAL_SHARE:.0%}")

    after = [(time, current) for time, current in zip(times, currents) if time > at]
    beyond = max((current - settled) / step for _, current in after)
    overshoot = max(beyond, 0.0) * 100
    outside = [time for time, current in after if abs(current - settled) > band]
    settling = (outside[-1] - at) if outside else 0.0
    return overshoot, settling, step / before if before else math.nan


def figures(folder, schematic):
    folder = Path(folder)
    units = tail_units(schematic)
    operating = read_figures((folder / "run.log").read_text(), ("tail_vds_v",), folder / "run.log")
    volts, ratios = read_sweep(folder / SWEEP)

    tail_vds = operating["tail_vds_v"]
    knee_v = knee(volts, ratios, tail_vds)
    overshoot, settling, rise = step_response(*read_step(folder / STEP))
    if not STEP_RISE[0] <= rise <= STEP_RISE[1]:
        raise SimError(f"{folder / STEP}: the tail current moves by {rise:.1%} at the step, not a rise of "
                       f"{STEP_RISE[0]:.0%} to {STEP_RISE[1]:.0%}")
    return {
        "ratio_n": units,
        "ratio_0v2": interpolate(volts, ratios, RANGE_V[0]),
        "ratio_0v6": interpolate(volts, ratios, RANGE_V[1]),
        "ratio_err_pct": ratio_error(volts, ratios, units),
        "knee_v": knee_v,
        "headroom_v": tail_vds - knee_v,
        "headroom_2pct_v": tail_vds - knee(volts, ratios, tail_vds, 0.02),
        "step_overshoot_pct": overshoot,
        "step_settle_ns": settling * 1e9,
    }


def main(argv=()):
    if len(argv) > 1:
        print(f"mirror: expected at most one schematic, got {' '.join(argv)}", file=sys.stderr)
        return 1
    schematic = argv[0] if argv else SCHEMATIC
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("mirror: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        found = figures(folder, schematic)
    except (OSError, SimError) as error:
        print(f"mirror: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name.endswith("_pct") else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

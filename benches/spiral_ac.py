import os
import sys
from pathlib import Path

from dubtank.gallery import read_drawn
from dubtank.inductor.yue import load_substrate, spiral_model
from dubtank.sim import SimError, read_figures
from dubtank.stack import load_stack

CELL = "spiral_sq_typ"  # the default; spiral_oct_ac names its own cell
F_BENCH = 2.45e9  # Hz, as in spiral_ac.sp


def compare(simulated, model):
    """Closed-form values beside the AC run's, with the unsigned differences in percent."""
    l_closed = model.l_effective() * 1e9
    q_closed = model.q()
    if l_closed == 0 or q_closed == 0:
        raise SimError(f"the closed-form model has L = {l_closed:g} nH and Q = {q_closed:g}, so no difference is defined")
    return {
        "ls_nh": model.ls * 1e9,
        "l_cf_nh": l_closed,
        "q_cf": q_closed,
        "l_err_pct": abs(simulated["l_nh"] - l_closed) / abs(l_closed) * 100,
        "q_err_pct": abs(simulated["q"] - q_closed) / abs(q_closed) * 100,
    }


def main(argv=()):
    if len(argv) > 1:
        print(f"spiral_ac: expected at most one cell, got {' '.join(argv)}", file=sys.stderr)
        return 1
    cell = argv[0] if argv else CELL
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        rtm2 = float(os.environ["SIGNOFF_RTM2"])
    except (KeyError, ValueError) as error:
        print(f"spiral_ac: the corner is not given ({error})", file=sys.stderr)
        return 1

    try:
        simulated = read_figures((folder / "run.log").read_text(), ("l_nh", "q"), folder / "run.log")
        spiral = read_drawn(Path("build/extracted") / f"{cell}.json")
        stack = load_stack()
        model = spiral_model(spiral, stack, load_substrate(stack), f=F_BENCH, temp_c=temp_c, rtm2=rtm2)
        figures = compare(simulated, model)
    except (OSError, ValueError, SimError) as error:
        print(f"spiral_ac: {error}", file=sys.stderr)
        return 1

    # Differences are printed to 1e-4 %, so that a near-zero one does not read as a value that lost its prefix
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_pct") else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import argparse
import json
import sys
from pathlib import Path

from dubtank.inductor import greenhouse
from dubtank.inductor.jenei import ModelError
from dubtank.inductor.optimize import OptimizeError, kit_process, optimize
from dubtank.inductor.resonance import SearchLimitError, self_resonance
from dubtank.inductor.yue import load_substrate, spiral_model
from dubtank.kit import KitError
from dubtank.stack import StackError, load_stack
from dubtank.vco.spec import SPEC_FILE, SpecError, load_tank_target


def tank_figures(design, stack, substrate, f):
    """The drawn spiral's model at f, its self-resonance and Greenhouse's Ls beside the optimiser's design."""
    spiral = design.spiral()
    model = spiral_model(spiral, stack, substrate, f=f)
    try:
        f_srf = self_resonance(spiral, stack, substrate)
    except SearchLimitError:
        f_srf = None
    return {
        "shape": spiral.shape,
        **design.as_dict(),
        "ls_drawn_h": model.ls,
        "ls_greenhouse_h": greenhouse.inductance(spiral, stack.t_tm2),
        "rs_ohm": model.rs,
        "q_drawn": model.q(),
        "f_srf_hz": f_srf,
    }


def design_tank(path=SPEC_FILE, shape=None):
    """The tank spiral for the VCO targets, by the optimiser on the kit's stack."""
    tank = load_tank_target(path)
    shape = shape or tank.shape
    stack = load_stack()
    substrate = load_substrate(stack)
    result = optimize(tank.target, tank.sweep, kit_process(), shape)
    return {
        "target": {"l0_h": tank.target.l0, "f_hz": tank.target.f, "d_out_max_um": tank.target.d_out_max,
                   "srf_ratio": tank.target.srf_ratio},
        "best": tank_figures(result.best, stack, substrate, tank.target.f),
        "runners_up": [tank_figures(design, stack, substrate, tank.target.f) for design in result.runners_up],
        "evaluations": result.evaluations,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dubtank.vco.tank")
    parser.add_argument("--spec", type=Path, default=SPEC_FILE, help="the VCO targets")
    parser.add_argument("--out", type=Path, required=True, help="folder for tank.json")
    args = parser.parse_args(argv)
    try:
        report = design_tank(args.spec)
    except (SpecError, OptimizeError, ModelError, StackError, KitError, OSError) as error:
        print(f"tank: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    path = args.out / "tank.json"
    path.write_text(json.dumps(report, indent=1) + "\n")
    best = report["best"]
    print(f"tank: {best['shape']} n {best['n']:g}, w {best['w_um']:g} um, s {best['s_um']:g} um, "
          f"d_in {best['d_in_um']:g} um, Q {best['q']:.3g}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

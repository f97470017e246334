import argparse
import json
import sys
from pathlib import Path

from dubtank.inductor import subckt
from dubtank.inductor.geometry import GeometryError, Spiral
from dubtank.inductor.jenei import ModelError
from dubtank.inductor.yue import load_substrate
from dubtank.layout.connect import ConnectError, check_connectivity
from dubtank.layout.measure import MeasureError, compare, measure
from dubtank.layout.spiral import write_spiral_gds
from dubtank.stack import load_stack

# Smallest, a typical and the largest spiral that the generator allows
SPIRALS = {
    "spiral_sq_min": Spiral("square", n=1, w=2, s=2, d_in=2),
    "spiral_sq_typ": Spiral("square", n=3.25, w=10, s=5, d_in=100),
    "spiral_sq_max": Spiral("square", n=4, w=30, s=5, d_in=75),
    "spiral_oct_min": Spiral("octagon", n=1, w=2, s=2, d_in=3.305),
    "spiral_oct_typ": Spiral("octagon", n=3.25, w=10, s=5, d_in=100),
    "spiral_oct_max": Spiral("octagon", n=4, w=30, s=5, d_in=75),
}

GENERATOR = "python3 -m dubtank.gallery build"
EXTRACTOR = "python3 -m dubtank.gallery extract"


def build(out):
    stack = load_stack()
    substrate = load_substrate(stack)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "cells").mkdir(parents=True, exist_ok=True)
    for name, spiral in SPIRALS.items():
        write_spiral_gds(spiral, out / "gds" / f"{name}.gds", name)
        (out / "cells" / f"{name}.spice").write_text(subckt.schematic(name, spiral, stack, substrate, GENERATOR))
        print(f"{name}: {out / 'gds' / name}.gds")


def write_drawn(path, name, gds, spiral):
    drawn = {"cell": name, "gds": str(gds), "shape": spiral.shape, "n": spiral.n, "w_um": spiral.w,
             "s_um": spiral.s, "d_in_um": spiral.d_in}
    Path(path).write_text(json.dumps(drawn, indent=1) + "\n")


def read_drawn(path):
    """The spiral that the extraction measured, as written beside its netlist."""
    try:
        drawn = json.loads(Path(path).read_text())
        return Spiral(drawn["shape"], n=drawn["n"], w=drawn["w_um"], s=drawn["s_um"], d_in=drawn["d_in_um"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no drawn geometry ({error})") from error


def extract(out):
    """Write each spiral's own extracted netlist from its GDS as re-measured, so the model follows the drawing."""
    stack = load_stack()
    substrate = load_substrate(stack)
    (out / "extracted").mkdir(parents=True, exist_ok=True)
    failures = 0
    for name in SPIRALS:
        path = out / "gds" / f"{name}.gds"
        try:
            spiral = measure(path).spiral()
            text = subckt.extracted(name, spiral, stack, substrate, EXTRACTOR, path)
        except (MeasureError, GeometryError, ModelError, OSError) as error:
            failures += 1
            print(f"FAIL {name}: {error}")
            for suffix in (".spice", ".json"):
                (out / "extracted" / f"{name}{suffix}").unlink(missing_ok=True)
            continue
        (out / "extracted" / f"{name}.spice").write_text(text)
        write_drawn(out / "extracted" / f"{name}.json", name, path, spiral)
        print(f"{name}: {out / 'extracted' / name}.spice")
    print(f"extract: {len(SPIRALS) - failures} written, {failures} failed")
    return 1 if failures else 0


def remeasure(out):
    """Re-measure and trace every gallery spiral; these stand beside the kit's LVS, which cannot judge them."""
    failures = 0
    for name, spiral in SPIRALS.items():
        path = out / "gds" / f"{name}.gds"
        try:
            problems = compare(spiral, measure(path))
        except (MeasureError, OSError) as error:
            problems = [str(error)]
        try:
            problems += check_connectivity(path)
        except (ConnectError, OSError) as error:
            problems.append(str(error))
        if problems:
            failures += 1
            for problem in problems:
                print(f"FAIL {name}: {problem}")
        else:
            print(f"PASS {name}: shape, n, w, s and d_in as requested, LA to LB only through the inner TopVia2")
    print(f"remeasure: {len(SPIRALS) - failures} passed, {failures} failed")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dubtank.gallery")
    parser.add_argument("action", choices=["build", "extract", "remeasure"])
    parser.add_argument("--out", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    if args.action == "build":
        build(args.out)
        return 0
    if args.action == "extract":
        return extract(args.out)
    return remeasure(args.out)


if __name__ == "__main__":
    sys.exit(main())

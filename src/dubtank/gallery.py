import argparse
import inspect
import json
import re
import sys
from pathlib import Path

import gdstk

from dubtank.inductor import subckt
from dubtank.inductor.geometry import GeometryError, Spiral
from dubtank.inductor.jenei import ModelError
from dubtank.inductor.yue import load_substrate
from dubtank.layout.connect import ConnectError, check_connectivity
from dubtank.layout.designs import HbtPairDesign, MirrorDesign, SpiralDesign
from dubtank.layout.measure import MeasureError, compare, measure
from dubtank.layout.mim import MimArrayDesign
from dubtank.layout.resistor import ResistorDesign
from dubtank.rules.guard_ring import check as check_rings
from dubtank.stack import load_stack

GENERATORS = {
    "spiral": SpiralDesign,
    "hbt_pair": HbtPairDesign,
    "mirror": MirrorDesign,
    "resistor": ResistorDesign,
    "mim_array": MimArrayDesign,
}

# Each generator at its smallest, a typical and its largest allowed parameters
CELLS = {
    "spiral_sq_min": ("spiral", {"shape": "square", "n": 1, "w": 2, "s": 2, "d_in": 2}),
    "spiral_sq_typ": ("spiral", {"shape": "square", "n": 3.25, "w": 10, "s": 5, "d_in": 100}),
    "spiral_sq_max": ("spiral", {"shape": "square", "n": 4, "w": 30, "s": 5, "d_in": 75}),
    "spiral_oct_min": ("spiral", {"shape": "octagon", "n": 1, "w": 2, "s": 2, "d_in": 3.305}),
    "spiral_oct_typ": ("spiral", {"shape": "octagon", "n": 3.25, "w": 10, "s": 5, "d_in": 100}),
    "spiral_oct_max": ("spiral", {"shape": "octagon", "n": 4, "w": 30, "s": 5, "d_in": 75}),
    "hbt_pair_min": ("hbt_pair", {"per_side": 2, "nx": 1}),
    "hbt_pair_typ": ("hbt_pair", {"per_side": 2, "nx": 2}),
    "hbt_pair_max": ("hbt_pair", {"per_side": 8, "nx": 10}),
    "mirror_min": ("mirror", {"ratio": 12, "fingers": 1, "finger_width": 5.0, "length": 0.5}),
    "mirror_typ": ("mirror", {"ratio": 16, "fingers": 2}),
    "mirror_max": ("mirror", {"ratio": 20, "fingers": 4}),
    "resistor_rppd_min": ("resistor", {"kind": "rppd", "w": 0.5, "l": 0.5}),
    "resistor_rppd_typ": ("resistor", {"kind": "rppd", "w": 1, "l": 77.6}),
    "resistor_rhigh_typ": ("resistor", {"kind": "rhigh", "w": 1, "l": 67.5}),
    "resistor_rhigh_bent": ("resistor", {"kind": "rhigh", "w": 1, "l": 33.1, "bends": 1, "ps": 0.18}),
    "mim_array_min": ("mim_array", {"weights": (1,), "side": 1.145}),
    "mim_array_typ": ("mim_array", {"weights": (1, 2, 4), "side": 1.915}),
    "mim_array_max": ("mim_array", {"weights": (8, 16, 32, 64), "side": 1.915}),
}

GENERATOR = "python3 -m dubtank.gallery build"
EXTRACTOR = "python3 -m dubtank.gallery extract"


class GalleryError(ValueError):
    pass


def design(kind, name, params):
    """The design object of a generator by name, from its parameters (sizes in um)."""
    if kind not in GENERATORS:
        raise GalleryError(f"no generator {kind!r}; the generators are {', '.join(GENERATORS)}")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise GalleryError(f"cell name {name!r} is not a letter or underscore followed by letters, digits or "
                           f"underscores")
    try:
        inspect.signature(GENERATORS[kind]).bind(name, **params)
    except TypeError as error:
        raise GalleryError(f"{kind} {name}: {error}") from error
    return GENERATORS[kind](name, **params)


def cell(name):
    """The design object of a gallery cell by its name."""
    kind, params = CELLS[name]
    return design(kind, name, params)


def spirals():
    """The requested geometry of every gallery spiral, by cell name."""
    return {name: cell(name).spiral for name, (kind, _) in CELLS.items() if kind == "spiral"}


def write(item, out, generator=GENERATOR):
    """Write a design's GDS to out/gds and its schematic to out/cells; returns the GDS path."""
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "cells").mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-9, precision=1e-9)
    item.draw(lib)
    path = out / "gds" / f"{item.name}.gds"
    lib.write_gds(str(path))
    (out / "cells" / f"{item.name}.spice").write_text(item.schematic(generator))
    return path


def build(out):
    """Write every gallery cell's GDS and schematic under out."""
    for name in CELLS:
        print(f"{name}: {write(cell(name), out)}")


def write_drawn(path, name, gds, spiral):
    """Write the measured spiral (sizes in um) beside its extracted netlist, as JSON."""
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
    names = list(spirals())
    for name in names:
        path = out / "gds" / f"{name}.gds"
        try:
            spiral = measure(path).spiral()
            pins = [port.name for port in cell(name).draw().ports]
            text = subckt.extracted(name, spiral, stack, substrate, EXTRACTOR, path, pins)
        except (MeasureError, GeometryError, ModelError, OSError) as error:
            failures += 1
            print(f"FAIL {name}: {error}")
            for suffix in (".spice", ".json"):
                (out / "extracted" / f"{name}{suffix}").unlink(missing_ok=True)
            continue
        (out / "extracted" / f"{name}.spice").write_text(text)
        write_drawn(out / "extracted" / f"{name}.json", name, path, spiral)
        print(f"{name}: {out / 'extracted' / name}.spice")
    print(f"extract: {len(names) - failures} written, {failures} failed")
    return 1 if failures else 0


def remeasure(out):
    """Re-measure and trace every gallery spiral; these stand beside the kit's LVS, which cannot judge them."""
    failures = 0
    requests = spirals()
    for name, spiral in requests.items():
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
    print(f"remeasure: {len(requests) - failures} passed, {failures} failed")
    return 1 if failures else 0


def ringcheck(out):
    """Check that a closed tie ring with Cont surrounds every device group that a gallery cell names."""
    passed = failed = 0
    for name in CELLS:
        item = cell(name)
        if not hasattr(item, "groups"):
            continue
        try:
            groups = item.groups()
            if not groups:
                continue
            verdicts = check_rings(out / "gds" / f"{name}.gds", groups)
        except (ValueError, OSError) as error:
            failed += 1
            print(f"FAIL {name}: {error}")
            continue
        for verdict in verdicts:
            print(f"{'PASS' if verdict.passed else 'FAIL'} {name}: {verdict.reason}")
        if all(verdict.passed for verdict in verdicts):
            passed += 1
        else:
            failed += 1
    if not passed + failed:
        print("ringcheck: no gallery cell names a device group")
        return 1
    print(f"ringcheck: {passed} passed, {failed} failed")
    return 1 if failed else 0


def parse_params(pairs):
    """key=value pairs as a generator's parameters; a value that reads as an integer or a number is one."""
    params = {}
    for pair in pairs:
        key, equals, value = pair.partition("=")
        if not equals or not key:
            raise GalleryError(f"{pair!r} is not key=value")
        for kind in (int, float, str):
            try:
                params[key] = kind(value)
                break
            except ValueError:
                continue
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dubtank.gallery")
    actions = parser.add_subparsers(dest="action", required=True)
    for action in ("build", "extract", "remeasure", "ringcheck"):
        actions.add_parser(action).add_argument("--out", type=Path, default=Path("build"))
    one = actions.add_parser("draw", help="draw one cell of any generator, e.g. draw spiral L1 shape=square n=2 ...")
    one.add_argument("kind", help=", ".join(GENERATORS))
    one.add_argument("name")
    one.add_argument("params", nargs="*", metavar="KEY=VALUE")
    one.add_argument("--out", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    if args.action == "build":
        build(args.out)
        return 0
    if args.action == "extract":
        return extract(args.out)
    if args.action == "remeasure":
        return remeasure(args.out)
    if args.action == "ringcheck":
        return ringcheck(args.out)
    command = " ".join(["python3 -m dubtank.gallery draw", args.kind, args.name] + args.params)
    try:
        item = design(args.kind, args.name, parse_params(args.params))
        print(f"{args.name}: {write(item, args.out, command)}")
    except (GalleryError, ValueError) as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

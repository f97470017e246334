import argparse
import json
import math
import sys

from dubtank.inductor import geometry
from dubtank.inductor.geometry import GeometryError, Spiral
from dubtank.inductor.jenei import ModelError
from dubtank.inductor.optimize import KIT_STACK, OptimizeError, Range, Sweep, Target, load_process, optimize
from dubtank.inductor.resonance import F_SEARCH_LIMIT, SearchLimitError, self_resonance
from dubtank.inductor.yue import F_DESIGN, load_substrate, spiral_model
from dubtank.kit import KitError
from dubtank.layout.spiral import SpiralRuleError, check_request, write_spiral_gds
from dubtank.stack import T_NOMINAL_C, StackError, load_stack


OPTIONS = {"n": "--n", "w": "--w", "s": "--s", "d_in": "--din"}


class InputError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    # A bad input gets one line, not the usage block
    def error(self, message):
        raise InputError(message)


def _number(name):
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{name} reads {text!r}, which is not a number") from None
        if not math.isfinite(value):
            raise argparse.ArgumentTypeError(f"{name} reads {text!r}, which is not a finite number")
        return value
    return parse


def parser():
    top = Parser(prog="dubtank", description="RF tank parts for IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    spiral = commands.add_parser("spiral", help="draw a spiral and print its geometry and Yue model")
    spiral.add_argument("--shape", choices=geometry.SHAPES, default="square")
    spiral.add_argument("--n", type=_number("n"), required=True, help="turns, a multiple of 0.25")
    spiral.add_argument("--w", type=_number("w"), required=True, help="trace width in um")
    spiral.add_argument("--s", type=_number("s"), required=True, help="space between turns in um")
    spiral.add_argument("--din", type=_number("din"), required=True, help="inner diameter in um")
    spiral.add_argument("--f", type=_number("f"), default=F_DESIGN, help="frequency of Rs and Q in Hz")
    spiral.add_argument("--temp", type=_number("temp"), default=T_NOMINAL_C, help="temperature in C")
    spiral.add_argument("--rtm2", type=_number("rtm2"), default=1.0, help="top-metal sheet resistance scale")
    spiral.add_argument("--gds", help="write the layout to this GDS file")
    spiral.add_argument("--json", action="store_true", help="print JSON with the unit in every key")

    search = commands.add_parser("optimize", help="find the spiral of highest Q for an inductance at a frequency")
    search.add_argument("--l0", type=_number("l0"), required=True, help="inductance in H")
    search.add_argument("--f", type=_number("f"), required=True, help="frequency in Hz")
    search.add_argument("--dout-max", type=_number("dout-max"), required=True, help="largest outer diameter in um")
    search.add_argument("--n", type=_range("n"), required=True, help="turns as LO:HI:STEP, in quarter turns")
    search.add_argument("--w", type=_range("w"), required=True, help="trace width in um as LO:HI:STEP")
    search.add_argument("--s", type=_range("s"), required=True, help="space in um as LO:HI:STEP")
    search.add_argument("--shape", choices=geometry.SHAPES, default="square")
    search.add_argument("--stack", default=KIT_STACK, help=f"{KIT_STACK} (the kit) or a stack of data/stacks/")
    search.add_argument("--srf-ratio", type=_number("srf-ratio"), default=Target.srf_ratio,
                        help="self-resonance at least this many times f")
    search.add_argument("--rs-max", type=_number("rs-max"), help="largest Rs in ohm at f")
    search.add_argument("--cs-max", type=_number("cs-max"), help="largest Cs in F")
    search.add_argument("--json", action="store_true", help="print JSON with the unit in every key")
    return top


def _range(name):
    def parse(text):
        parts = text.split(":")
        if len(parts) != 3:
            raise argparse.ArgumentTypeError(f"{name} reads {text!r}, expected LO:HI:STEP")
        values = [_number(name)(part) for part in parts]
        return Range(*values)
    return parse


def optimize_report(args):
    target = Target(l0=args.l0, f=args.f, d_out_max=args.dout_max, srf_ratio=args.srf_ratio, rs_max=args.rs_max,
                    cs_max=args.cs_max)
    result = optimize(target, Sweep(args.n, args.w, args.s), load_process(args.stack), args.shape)
    return result, {"best": result.best.as_dict(), "runners_up": [design.as_dict() for design in result.runners_up],
                    "evaluations": result.evaluations}


def optimize_table(result):
    lines = [f"{'':<10} {'n':>5} {'w':>6} {'s':>6} {'d_in':>9} {'d_out':>9} {'Ls':>8} {'Q':>7}",
             f"{'':<10} {'':>5} {'um':>6} {'um':>6} {'um':>9} {'um':>9} {'nH':>8} {'':>7}"]
    for label, design in [("best", result.best)] + [("runner-up", d) for d in result.runners_up]:
        lines.append(f"{label:<10} {design.n:>5g} {design.w:>6g} {design.s:>6g} {design.d_in:>9.3f} "
                     f"{design.d_out:>9.3f} {design.ls * 1e9:>8.4f} {design.q:>7.3f}")
    lines.append(f"{result.evaluations} evaluations of Ls over {result.points} grid points")
    return "\n".join(lines)


def spiral_report(args):
    spiral = Spiral(args.shape, n=args.n, w=args.w, s=args.s, d_in=args.din)
    check_request(spiral)
    stack = load_stack()
    substrate = load_substrate(stack)
    model = spiral_model(spiral, stack, substrate, f=args.f, temp_c=args.temp, rtm2=args.rtm2)

    # A spiral too small to resonate within the search is reported as null, not refused
    try:
        f_srf = self_resonance(spiral, stack, substrate, temp_c=args.temp, rtm2=args.rtm2)
    except SearchLimitError:
        f_srf = None

    if args.gds:
        write_spiral_gds(spiral, args.gds)
    return {
        "shape": spiral.shape,
        "n": spiral.n,
        "w_um": spiral.w,
        "s_um": spiral.s,
        "d_in_um": spiral.d_in,
        "d_out_um": geometry.d_out_um(spiral),
        "l_um": geometry.length_um(spiral),
        "f_hz": model.f,
        "temp_c": model.temp_c,
        "rtm2": model.rtm2,
        "ls_h": model.ls,
        "rs_ohm": model.rs,
        "cs_f": model.cs,
        "cox_f": model.cox,
        "csi_f": model.csi,
        "rsi_ohm": model.rsi,
        "q": model.q(),
        "f_srf_hz": f_srf,
    }


def self_resonance_row(report):
    if report["f_srf_hz"] is None:
        return ("f_srf", "-", f"GHz, above the {F_SEARCH_LIMIT / 1e9:g} GHz search")
    return ("f_srf", f"{report['f_srf_hz'] / 1e9:.4g}", f"GHz at {report['temp_c']:g} C, rtm2 {report['rtm2']:g}")


def spiral_table(report):
    rows = [
        ("shape", report["shape"], ""),
        ("n", f"{report['n']:g}", ""),
        ("w", f"{report['w_um']:g}", "um"),
        ("s", f"{report['s_um']:g}", "um"),
        ("d_in", f"{report['d_in_um']:g}", "um"),
        ("d_out", f"{report['d_out_um']:g}", "um"),
        ("l", f"{report['l_um']:g}", "um"),
        ("Ls", f"{report['ls_h'] * 1e9:.4g}", "nH"),
        ("Rs", f"{report['rs_ohm']:.4g}", f"ohm at {report['f_hz'] / 1e9:g} GHz, {report['temp_c']:g} C, "
                                          f"rtm2 {report['rtm2']:g}"),
        ("Cs", f"{report['cs_f'] * 1e15:.4g}", "fF"),
        ("Cox", f"{report['cox_f'] * 1e15:.4g}", "fF at each end"),
        ("CSi", f"{report['csi_f'] * 1e15:.4g}", "fF at each end"),
        ("RSi", f"{report['rsi_ohm']:.4g}", "ohm at each end"),
        ("Q", f"{report['q']:.4g}", "one end grounded"),
        self_resonance_row(report),
    ]
    return "\n".join(f"{name:<6} {value:>10}  {unit}".rstrip() for name, value, unit in rows)


def main(argv=None):
    try:
        args = parser().parse_args(argv)
        if args.command == "optimize":
            result, report = optimize_report(args)
        else:
            report = spiral_report(args)
    except OptimizeError as error:
        print(f"dubtank: error: {error}", file=sys.stderr)
        return 2
    except (GeometryError, SpiralRuleError) as error:
        size = str(error).split(" ", 1)[0]
        option = OPTIONS.get(size)
        print(f"dubtank: error: {option + ': ' if option else ''}{error}", file=sys.stderr)
        return 2
    except (InputError, ModelError) as error:
        print(f"dubtank: error: {error}", file=sys.stderr)
        return 2
    except (StackError, KitError, OSError) as error:
        print(f"dubtank: error: {error}", file=sys.stderr)
        return 1

    if args.json:
        print(json.dumps(report, indent=1))
    else:
        print(optimize_table(result) if args.command == "optimize" else spiral_table(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())

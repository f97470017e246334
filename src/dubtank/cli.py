import argparse
import json
import math
import sys

from dubtank.inductor import geometry
from dubtank.inductor.geometry import GeometryError, Spiral
from dubtank.inductor.jenei import ModelError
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
    return top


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
        report = spiral_report(args)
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

    print(json.dumps(report, indent=1) if args.json else spiral_table(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())

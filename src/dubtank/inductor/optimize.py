import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dubtank.inductor import geometry
from dubtank.inductor.geometry import GRID_NM, GeometryError, Spiral
from dubtank.inductor.jenei import ModelError, inductance, jenei_ls, jenei_ls_array
from dubtank.inductor.resonance import F_SCAN_LOW, F_SEARCH_LIMIT
from dubtank.inductor.search import ACCUR_UM, DMAX_UM, DMIN_UM, bsa_search, bsa_search_grid
from dubtank.inductor.yue import closed_form_q, load_substrate, positive_number, read_substrate, skin_resistance
from dubtank.kit import drc_rule
from dubtank.layout.spiral import MARGIN_NM, SpiralRuleError, check_request, formula_lead_lengths_um
from dubtank.stack import EPSILON_0, T_NOMINAL_C, load_stack

KIT_STACK = "sg13g2"
STACKS = Path(__file__).resolve().parents[3] / "data" / "stacks"
SRF_RATIO = 3.0  # self-resonance at least this many times f
RUNNERS_UP = 4
GRID_UM = GRID_NM / 1000
MAX_POINTS = 1_000_000  # of a grid, about 100 MB of arrays


class OptimizeError(ValueError):
    pass


# PROCESS

@dataclass(frozen=True)
class Process:
    """What the Yue model and the sweep need of a stack, in SI units; sizes of the rules in um."""

    name: str
    thickness: float  # m, spiral metal
    rho: float  # ohm m
    underpass_thickness: float  # m
    underpass_rho: float  # ohm m, 0 where the model has no underpass
    oxide: float  # F/m2, spiral metal to substrate
    oxide12: float  # F/m2, underpass to spiral metal
    c_sub: float  # F/m2
    g_sub: float  # S/m2
    w_min: float
    s_min: float
    leads: bool = False  # the generator's outer lead and underpass
    wide_w: float | None = None  # lines wider than this need wide_s
    wide_s: float | None = None
    w_max: float | None = None
    turns_max: float | None = None  # largest d_out that the marker layers allow
    kit: bool = False  # the generator must be able to draw the result


def kit_process(temp_c=T_NOMINAL_C, rtm2=1.0):
    stack = load_stack()
    substrate = load_substrate(stack)
    return Process(
        name=KIT_STACK,
        thickness=stack.t_tm2,
        rho=stack.rs_tm2_at(temp_c, rtm2) * stack.t_tm2,
        underpass_thickness=stack.t_tm1,
        underpass_rho=stack.rs_tm1_at(temp_c, rtm2) * stack.t_tm1,
        oxide=stack.eps_ox / stack.t_ox,
        oxide12=stack.eps_ox12 / stack.t_ox12,
        c_sub=substrate.c_sub,
        g_sub=substrate.g_sub,
        w_min=drc_rule("TM2.a"),
        s_min=drc_rule("TM2.b"),
        leads=True,
        wide_w=drc_rule("TM2.bR_w"),
        wide_s=drc_rule("TM2.bR"),
        w_max=drc_rule("Slt.c"),
        turns_max=drc_rule("GFil.i") - 2 * MARGIN_NM / 1000,
        kit=True,
    )


STACK_KEYS = {
    "metal": ("thickness_um", "resistivity_ohm_m"),
    "oxide": ("t_ox_um", "t_ox12_um", "permittivity"),
    "ranges": ("w_min_um", "s_min_um"),
}


def read_stack_file(path):
    """A stack of data/stacks/: one metal for turns and underpass, no leads, and only its own ranges."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise OptimizeError(f"{path}: cannot read the stack ({error})") from error

    values = {}
    for group, keys in STACK_KEYS.items():
        section = table.get(group)
        if not isinstance(section, dict):
            raise OptimizeError(f"{path}: section [{group}] is missing")
        for key in keys:
            value = section.get(key)
            if not positive_number(value):
                raise OptimizeError(f"{path}: {group}.{key} must be a positive number, reads {value!r}")
            values[key] = float(value)

    section = table.get("substrate")
    if not isinstance(section, dict):
        raise OptimizeError(f"{path}: section [substrate] is missing")
    try:
        substrate, _ = read_substrate(section, f"{path} [substrate]")
    except ModelError as error:
        raise OptimizeError(str(error)) from None

    eps = values["permittivity"] * EPSILON_0
    return Process(
        name=path.stem,
        thickness=values["thickness_um"] * 1e-6,
        rho=values["resistivity_ohm_m"],
        underpass_thickness=values["thickness_um"] * 1e-6,
        underpass_rho=0.0,
        oxide=eps / (values["t_ox_um"] * 1e-6),
        oxide12=eps / (values["t_ox12_um"] * 1e-6),
        c_sub=substrate.c_sub,
        g_sub=substrate.g_sub,
        w_min=values["w_min_um"],
        s_min=values["s_min_um"],
    )


def load_process(name=KIT_STACK):
    if name == KIT_STACK:
        return kit_process()
    path = STACKS / f"{name}.toml"
    if not path.is_file():
        known = ", ".join([KIT_STACK] + sorted(p.stem for p in STACKS.glob("*.toml")))
        raise OptimizeError(f"stack {name!r} is not known; the stacks are {known}")
    return read_stack_file(path)


# REQUEST

@dataclass(frozen=True)
class Range:
    low: float
    high: float
    step: float

    def values(self, name, unit):
        """The grid's values; low and step must lie on the unit (0.25 for n, the 5 nm grid for sizes)."""
        if not all(math.isfinite(v) for v in (self.low, self.high, self.step)):
            raise OptimizeError(f"{name} range {self.low:g}:{self.high:g}:{self.step:g} is not finite")
        if self.step <= 0:
            raise OptimizeError(f"{name} range has step {self.step:g}, which must be positive")
        if self.low <= 0:
            raise OptimizeError(f"{name} range starts at {self.low:g}, which must be positive")
        if self.high < self.low:
            raise OptimizeError(f"{name} range {self.low:g}:{self.high:g} is empty")
        for label, value in (("starts at", self.low), ("has step", self.step)):
            units = value / unit
            if abs(units - round(units)) > 1e-6:
                raise OptimizeError(f"{name} range {label} {value:g}, which is not a multiple of {unit:g}")
        count = math.floor((self.high - self.low) / self.step + 1e-9) + 1
        if count > MAX_POINTS:
            raise OptimizeError(f"{name} range holds {count} values, above the grid's {MAX_POINTS}")
        units, step = round(self.low / unit), round(self.step / unit)
        return [(units + k * step) * unit for k in range(count)]


@dataclass(frozen=True)
class Target:
    l0: float  # H
    f: float  # Hz
    d_out_max: float  # um
    srf_ratio: float = SRF_RATIO
    rs_max: float | None = None  # ohm
    cs_max: float | None = None  # F


@dataclass(frozen=True)
class Sweep:
    n: Range
    w: Range
    s: Range


def grid(sweep, process):
    """n, w and s of every grid point, in the order of the paper's loops (n outermost), refused below a rule."""
    axes = {name: np.array(getattr(sweep, name).values(name, 0.25 if name == "n" else GRID_UM))
            for name in ("n", "w", "s")}
    if axes["n"][0] < 1:
        raise OptimizeError(f"n = {axes['n'][0]:g} must be at least 1")
    size = axes["n"].size * axes["w"].size * axes["s"].size
    if size > MAX_POINTS:
        raise OptimizeError(f"the grid holds {size} points, above {MAX_POINTS}")

    rules = {"w": (process.w_min, "TM2.a" if process.kit else f"{process.name} w_min_um"),
             "s": (process.s_min, "TM2.b" if process.kit else f"{process.name} s_min_um")}
    for name, (limit, rule) in rules.items():
        if axes[name][0] < limit - 1e-9:
            raise OptimizeError(f"{name} = {axes[name][0]:g} um is below {rule} ({limit:g} um)")
    if process.w_max is not None and axes["w"][-1] > process.w_max + 1e-9:
        raise OptimizeError(f"w = {axes['w'][-1]:g} um is above Slt.c ({process.w_max:g} um)")

    n, w, s = (a.ravel() for a in np.meshgrid(axes["n"], axes["w"], axes["s"], indexing="ij"))
    return n, w, s


def check_target(target):
    for name, value in (("L0", target.l0), ("f", target.f), ("d_out_max", target.d_out_max)):
        if not (math.isfinite(value) and value > 0):
            raise OptimizeError(f"{name} = {value:g} must be positive")
    if not (math.isfinite(target.srf_ratio) and target.srf_ratio >= 1):
        raise OptimizeError(f"the self-resonance ratio {target.srf_ratio:g} must be at least 1")
    if not F_SCAN_LOW <= target.f <= F_SEARCH_LIMIT / target.srf_ratio:
        raise OptimizeError(f"f = {target.f:g} Hz times the self-resonance ratio {target.srf_ratio:g} must lie "
                            f"from {F_SCAN_LOW:g} to {F_SEARCH_LIMIT:g} Hz")
    for name in ("rs_max", "cs_max"):
        value = getattr(target, name)
        if value is not None and not (math.isfinite(value) and value > 0):
            raise OptimizeError(f"{name} = {value:g} must be positive")


# MODEL

def figures(process, shape, n, w, s, d_in, f, ls):
    """Rs, Cs and Q at f of the spirals given by n, w, s and d_in (um) with Jenei's ls; arrays or floats."""
    length = geometry.formula_length_um(shape, n, w, s, d_in) * 1e-6
    width = np.asarray(w) * 1e-6
    if process.leads:
        outer, underpass = (value * 1e-6 for value in formula_lead_lengths_um(n, w, s))
    else:
        outer = underpass = 0.0
    rs = skin_resistance(process.rho, process.thickness, length + outer, width, f)
    if process.underpass_rho:
        rs = rs + skin_resistance(process.underpass_rho, process.underpass_thickness, underpass, width, f)
    cs = geometry.formula_crossings(n) * width ** 2 * process.oxide12
    area = length * width
    q = closed_form_q(f, ls, rs, cs, cox=area / 2 * process.oxide, csi=area / 2 * process.c_sub,
                      rsi=2 / (area * process.g_sub), c_lead=outer * width * process.oxide)
    return rs, cs, q


def d_max(process, target, n, w, s):
    """DMAX of every point: 500 um or what the outer limit leaves, floored to the grid.

    On the kit's stack the outer limit is also the largest d_out that GFil.i allows.
    """
    limit = target.d_out_max if process.turns_max is None else min(target.d_out_max, process.turns_max)
    room = np.minimum(DMAX_UM, limit - geometry.formula_outer_um(n, w, s))
    return np.floor(room / GRID_UM + 1e-6) * GRID_UM


def allowed(process, w, s):
    """Points that the wide-line rule leaves."""
    if process.wide_w is None:
        return np.ones(np.shape(w), dtype=bool)
    return np.logical_not((np.asarray(w) > process.wide_w + 1e-9) & (np.asarray(s) < process.wide_s - 1e-9))


def snap_up(d_in):
    return np.ceil(np.round(d_in / GRID_UM, 6)) * GRID_UM


def keep(process, target, figures_at_f, figures_at_srf, s, d_in):
    """Conditions on the found designs, each True where the design stays."""
    rs, cs, q = figures_at_f
    for name, values in (("Rs", rs), ("Q", q), ("Q at the self-resonance bound", figures_at_srf[2])):
        if not np.all(np.isfinite(values)):
            raise OptimizeError(f"{name} is not finite for some designs at f = {target.f:g} Hz")
    ok = q > 0
    ok &= figures_at_srf[2] > 0
    if target.rs_max is not None:
        ok &= rs <= target.rs_max
    if target.cs_max is not None:
        ok &= cs <= target.cs_max
    if process.kit:
        ok &= d_in >= s - 1e-9
    return ok


# SWEEP

@dataclass(frozen=True)
class Points:
    """Per grid point: n, w, s, the drawn d_in (NaN without a design), Ls, Q (NaN where dropped) and evaluations."""

    n: np.ndarray
    w: np.ndarray
    s: np.ndarray
    d_in: np.ndarray
    ls: np.ndarray
    q: np.ndarray
    evaluations: np.ndarray


def sweep_grid(target, sweep, process, shape):
    """Section 4's OPTIMIZE over the whole grid at once in numpy."""
    check_target(target)
    n, w, s = grid(sweep, process)
    dmax = d_max(process, target, n, w, s)
    dmax = np.where(allowed(process, w, s), dmax, -np.inf)

    def ls_at(index, d_in):
        length = geometry.formula_length_um(shape, n[index], w[index], s[index], d_in)
        return jenei_ls_array(n[index], w[index], s[index], length, process.thickness)

    found, evaluations = bsa_search_grid(target.l0, ls_at, np.full(n.shape, DMIN_UM), dmax, ACCUR_UM)
    d_in = np.full(n.shape, np.nan)
    ls = np.full(n.shape, np.nan)
    q = np.full(n.shape, np.nan)
    index = np.flatnonzero(np.isfinite(found))
    if index.size:
        drawn = snap_up(found[index])
        d_in[index] = drawn
        ls[index] = ls_at(index, drawn)
        evaluations[index] += 1
        args = (process, shape, n[index], w[index], s[index], drawn)
        at_f = figures(*args, target.f, ls[index])
        at_srf = figures(*args, target.srf_ratio * target.f, ls[index])
        stays = keep(process, target, at_f, at_srf, s[index], drawn)
        q[index[stays]] = at_f[2][stays]
    return Points(n, w, s, d_in, ls, q, evaluations)


def sweep_scalar(target, sweep, process, shape):
    """The same sweep as the paper's loops, one point and one search at a time."""
    check_target(target)
    n_all, w_all, s_all = grid(sweep, process)
    count = n_all.size
    d_in_all = np.full(count, np.nan)
    ls_all = np.full(count, np.nan)
    q_all = np.full(count, np.nan)
    evaluations = np.zeros(count, dtype=int)

    for index in range(count):
        n, w, s = float(n_all[index]), float(w_all[index]), float(s_all[index])
        if not allowed(process, w, s):
            continue
        dmax = float(d_max(process, target, n, w, s))

        def ls_at(d_in):
            return jenei_ls(n, w, s, geometry.formula_length_um(shape, n, w, s, d_in), process.thickness)

        result = bsa_search(target.l0, ls_at, DMIN_UM, dmax, ACCUR_UM)
        evaluations[index] = result.evaluations
        if result.d_in is None:
            continue
        drawn = math.ceil(round(result.d_in / GRID_UM, 6)) * GRID_UM
        ls = ls_at(drawn)
        evaluations[index] += 1
        d_in_all[index], ls_all[index] = drawn, ls

        at_f = figures(process, shape, n, w, s, drawn, target.f, ls)
        at_srf = figures(process, shape, n, w, s, drawn, target.srf_ratio * target.f, ls)
        if not all(math.isfinite(value) for value in (at_f[0], at_f[2], at_srf[2])):
            raise OptimizeError(f"Rs or Q is not finite at n = {n:g}, w = {w:g} um, s = {s:g} um")
        if at_f[2] <= 0 or at_srf[2] <= 0:
            continue
        if target.rs_max is not None and at_f[0] > target.rs_max:
            continue
        if target.cs_max is not None and at_f[1] > target.cs_max:
            continue
        if process.kit and drawn < s - 1e-9:
            continue
        q_all[index] = at_f[2]
    return Points(n_all, w_all, s_all, d_in_all, ls_all, q_all, evaluations)


# RESULT

@dataclass(frozen=True)
class Design:
    shape: str
    n: float
    w: float
    s: float
    d_in: float
    d_out: float
    ls: float
    q: float

    def spiral(self):
        return Spiral(self.shape, n=self.n, w=self.w, s=self.s, d_in=self.d_in)

    def as_dict(self):
        return {"n": self.n, "w_um": self.w, "s_um": self.s, "d_in_um": self.d_in, "d_out_um": self.d_out,
                "ls_h": self.ls, "q": self.q}


@dataclass(frozen=True)
class Result:
    best: Design
    runners_up: list
    evaluations: int
    points: int
    refused: list  # (design, reason) of better designs that the generator cannot draw


def rank(points, process, shape, l0, count=1 + RUNNERS_UP):
    """The designs of highest Q, first grid point first among equals, that the generator can draw.

    An octagon's drawn length differs from the formula's by the snapping of its cuts, so an octagon whose drawn Ls
    falls below L0 is refused too.
    """
    index = np.flatnonzero(np.isfinite(points.q))
    order = index[np.argsort(-points.q[index], kind="stable")]
    designs, refused = [], []
    for k in order:
        d_in = round(float(points.d_in[k]), 3)
        n, w, s = float(points.n[k]), float(points.w[k]), float(points.s[k])
        design = Design(shape, n, w, s, d_in, round(d_in + float(geometry.formula_outer_um(n, w, s)), 3),
                        float(points.ls[k]), float(points.q[k]))
        if process.kit:
            try:
                check_request(design.spiral())
            except (GeometryError, SpiralRuleError) as error:
                refused.append((design, str(error)))
                continue
            drawn = inductance(design.spiral(), process.thickness)
            if drawn < l0:
                refused.append((design, f"the drawn Ls of {drawn * 1e9:.6g} nH is below L0"))
                continue
        designs.append(design)
        if len(designs) == count:
            break
    return designs, refused


def optimize(target, sweep, process, shape="square", scalar=False):
    if shape not in geometry.SHAPES:
        raise OptimizeError(f"shape {shape!r} is not one of {', '.join(geometry.SHAPES)}")
    points = (sweep_scalar if scalar else sweep_grid)(target, sweep, process, shape)
    designs, refused = rank(points, process, shape, target.l0)
    if not designs:
        found = np.isfinite(points.d_in)
        rule = int(np.count_nonzero(~allowed(process, points.w, points.s)))
        kept = int(np.count_nonzero(np.isfinite(points.q)))
        raise OptimizeError(
            f"no design of the grid reaches L0 = {target.l0 * 1e9:g} nH within d_out {target.d_out_max:g} um: of "
            f"{points.n.size} points, {rule} break the wide-line rule, {points.n.size - rule - int(found.sum())} "
            f"have no d_in that reaches L0, {int(found.sum()) - kept} fail the conditions and {len(refused)} are "
            f"refused by the generator")
    return Result(designs[0], designs[1:], int(points.evaluations.sum()), points.n.size, refused)

import functools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

EPSILON_0 = 8.8541878128e-12  # F/m
T_NOMINAL_C = 27.0
MATCH_TOLERANCE = 0.01

KIT_NAME = "ihp-sg13g2"
ITF_FILE = Path("libs.tech/parasitics/itf/sg13g2_typ.itf")
SPEC_FILE = Path("libs.doc/doc/SG13G2_os_process_spec.pdf")

# section, unit, min and max required
SPEC_ROWS = {
    "RSTM2": ("2.13", "mohm", True),
    "RSTM1": ("2.13", "mohm", True),
    "TC1RSTM2": ("2.13", "ppm/K", False),
    "TC1RSTM1": ("2.13", "ppm/K", False),
    "TTM2": ("2.16", "nm", False),
    "TTM1": ("2.16", "nm", False),
    "TILTM2": ("2.16", "nm", False),
    "RSBLK": ("2.13", "ohm cm", True),
}

NUMBER = re.compile(r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?")


class StackError(ValueError):
    pass


@dataclass(frozen=True)
class ItfLayer:
    kind: str  # DIELECTRIC or CONDUCTOR
    name: str
    thickness: float  # m
    er: float | None
    rpsq: float | None  # ohm/sq


@dataclass(frozen=True)
class ItfStack:
    t_tm2: float
    rs_tm2: float
    t_tm1: float
    rs_tm1: float
    t_ox: float
    er_ox: float
    t_ox12: float
    er_ox12: float
    t_ox1: float
    er_ox1: float


@dataclass(frozen=True)
class SpecRow:
    name: str
    unit: str
    minimum: float | None  # SI
    target: float
    maximum: float | None


@dataclass(frozen=True)
class Stack:
    """Top metal and oxide stack of the spiral model, in SI units."""

    t_tm2: float  # m
    rs_tm2: float  # ohm/sq, ITF
    t_tm1: float
    rs_tm1: float
    t_ox: float  # TopMetal2 bottom to substrate
    er_ox: float  # series equivalent
    eps_ox: float  # F/m
    t_ox12: float  # TopMetal1 top to TopMetal2 bottom
    er_ox12: float
    eps_ox12: float
    t_ox1: float  # TopMetal1 bottom to substrate
    er_ox1: float  # series equivalent
    eps_ox1: float
    rs_tm2_min: float
    rs_tm2_typ: float
    rs_tm2_max: float
    rs_tm1_min: float
    rs_tm1_typ: float
    rs_tm1_max: float
    tc1_tm2: float  # 1/K
    tc1_tm1: float
    rho_sub_min: float  # ohm m, bulk substrate
    rho_sub_typ: float
    rho_sub_max: float

    def rs_tm2_at(self, temp_c, rtm2=1.0):
        return self.rs_tm2_typ * rtm2 * (1.0 + self.tc1_tm2 * (temp_c - T_NOMINAL_C))

    def rs_tm1_at(self, temp_c, rtm1=1.0):
        return self.rs_tm1_typ * rtm1 * (1.0 + self.tc1_tm1 * (temp_c - T_NOMINAL_C))


def _number(token, source, what):
    if not NUMBER.fullmatch(token):
        raise StackError(f"{source}: {what} reads {token!r}, which is not a number")
    return float(token)


# ITF

def parse_itf_layers(text, source):
    statement = re.compile(r"(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^{}]*)\}")
    layers = []

    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.split("$", 1)[0].strip()
        if not re.match(r"(DIELECTRIC|CONDUCTOR)\b", line):
            continue

        match = statement.fullmatch(line)
        if match is None:
            raise StackError(f"{source} line {line_number}: cannot read {line!r}")
        kind, name, body = match.groups()

        fields = {}
        for item in body.split():
            key, equals, value = item.partition("=")
            if not equals:
                raise StackError(f"{source}: layer {name} has a field {item!r} without a value")
            fields[key.upper()] = value

        values = {}
        for key in ("THICKNESS", "ER", "RPSQ"):
            if key in fields:
                values[key] = _number(fields[key], source, f"layer {name} {key}")
        if "THICKNESS" not in values:
            raise StackError(f"{source}: layer {name} has no THICKNESS")
        if kind == "DIELECTRIC" and "ER" not in values:
            raise StackError(f"{source}: layer {name} has no ER")
        if values["THICKNESS"] < 0.0 or values.get("ER", 1.0) <= 0.0:
            raise StackError(f"{source}: layer {name} has a non-physical THICKNESS or ER")

        layers.append(ItfLayer(
            kind=kind,
            name=name,
            thickness=values["THICKNESS"] * 1e-6,
            er=values.get("ER"),
            rpsq=values.get("RPSQ"),
        ))

    return layers


def _conductor_index(layers, name, source):
    found = [index for index, layer in enumerate(layers)
             if layer.kind == "CONDUCTOR" and layer.name == name]
    if not found:
        raise StackError(f"{source}: conductor {name} not found")
    if len(found) > 1:
        raise StackError(f"{source}: conductor {name} is listed {len(found)} times")

    layer = layers[found[0]]
    if layer.rpsq is None:
        raise StackError(f"{source}: conductor {name} has no RPSQ")
    if layer.thickness <= 0.0:
        raise StackError(f"{source}: conductor {name} has zero THICKNESS")
    return found[0]


def _series_er(dielectrics):
    return sum(d.thickness for d in dielectrics) / sum(d.thickness / d.er for d in dielectrics)


def parse_itf(text, source):
    """Top metals and the oxide below TopMetal2 from ITF text."""
    layers = parse_itf_layers(text, source)
    index_tm2 = _conductor_index(layers, "TopMetal2", source)
    index_tm1 = _conductor_index(layers, "TopMetal1", source)
    tm2 = layers[index_tm2]
    tm1 = layers[index_tm1]

    # Layers are listed top down and every conductor sits at the bottom of the
    # dielectric listed above it, so TopMetal1 must follow exactly one
    # dielectric below TopMetal2 for the gap to be that dielectric minus TM1.
    between = layers[index_tm2 + 1:index_tm1]
    if index_tm1 < index_tm2 or len(between) != 1 or between[0].kind != "DIELECTRIC":
        names = ", ".join(layer.name for layer in between) or "nothing"
        raise StackError(
            f"{source}: expected one dielectric between TopMetal2 and TopMetal1, found {names}"
        )
    ox12 = between[0]
    t_ox12 = ox12.thickness - tm1.thickness
    if t_ox12 <= 0.0:
        raise StackError(
            f"{source}: dielectric {ox12.name} ({ox12.thickness * 1e6:g} um) is not thicker "
            f"than TopMetal1 ({tm1.thickness * 1e6:g} um)"
        )

    below = [layer for layer in layers[index_tm2 + 1:] if layer.kind == "DIELECTRIC"]
    below_tm1 = [layer for layer in layers[index_tm1 + 1:] if layer.kind == "DIELECTRIC"]

    return ItfStack(
        t_tm2=tm2.thickness,
        rs_tm2=tm2.rpsq,
        t_tm1=tm1.thickness,
        rs_tm1=tm1.rpsq,
        t_ox=sum(layer.thickness for layer in below),
        er_ox=_series_er(below),
        t_ox12=t_ox12,
        er_ox12=ox12.er,
        t_ox1=sum(layer.thickness for layer in below_tm1),
        er_ox1=_series_er(below_tm1),
    )


# PROCESS SPECIFICATION

def spec_section(text, number, source):
    heading = re.compile(r"(\d+(?:\.\d+)+)\s+\S.*")
    lines = []
    inside = False

    for line in text.splitlines():
        match = heading.fullmatch(line.rstrip())
        # Table of contents lines carry dot leaders and are skipped.
        if match and "...." not in line:
            if inside:
                break
            inside = match.group(1) == number
            continue
        if inside:
            lines.append(line)

    if not inside:
        raise StackError(f"{source}: section {number} not found")
    return lines


def _unit_scale(unit, expected, source, name):
    # pdftotext drops or remaps the Omega glyph, so mohm arrives as 'm' plus at
    # most one non-ASCII character, and ohm cm as 'cm' after it.
    glyph = unit[1:]
    omega = glyph == "" or len(glyph) == 1 and not glyph.isascii()
    if expected == "mohm" and unit[:1] == "m" and omega:
        return 1e-3
    glyph = unit[:-2]
    omega = glyph == "" or len(glyph) == 1 and not glyph.isascii()
    if expected == "ohm cm" and unit.endswith("cm") and omega:
        return 1e-2
    if expected == "ppm/K" and unit == "ppm/K":
        return 1e-6
    if expected == "nm" and unit == "nm":
        return 1e-9
    raise StackError(f"{source}: row {name} has unit {unit!r}, expected {expected}")


def spec_row(lines, name, section, unit, source):
    found = [line for line in lines if name in line.split()]
    if not found:
        raise StackError(f"{source}: row {name} not found in section {section}")
    if len(found) > 1:
        raise StackError(f"{source}: row {name} appears {len(found)} times in section {section}")

    tokens = found[0].split()
    tokens = tokens[tokens.index(name) + 1:]
    if not tokens:
        raise StackError(f"{source}: row {name} has no unit or value")
    scale = _unit_scale(tokens[0], unit, source, name)

    values = []
    for token in tokens[1:]:
        if not NUMBER.fullmatch(token):
            break
        values.append(float(token) * scale)

    if len(values) == 3:
        minimum, target, maximum = values
        if not minimum <= target <= maximum:
            raise StackError(
                f"{source}: row {name} has min, target and max out of order ({found[0].strip()!r})"
            )
        return SpecRow(name, unit, minimum, target, maximum)
    if len(values) == 1:
        return SpecRow(name, unit, None, values[0], None)
    raise StackError(f"{source}: cannot read the values of row {name} from {found[0].strip()!r}")


def parse_process_spec(text, source):
    sections = {}
    rows = {}

    for name, (section, unit, need_limits) in SPEC_ROWS.items():
        if section not in sections:
            sections[section] = spec_section(text, section, source)
        row = spec_row(sections[section], name, section, unit, source)
        if need_limits and row.minimum is None:
            raise StackError(f"{source}: row {name} has no min and max")
        rows[name] = row

    return rows


# CROSS-CHECK

def _agree(first, second):
    return abs(first - second) <= MATCH_TOLERANCE * abs(second)


def build_stack(itf_text, spec_text, itf_source="ITF", spec_source="process specification"):
    itf = parse_itf(itf_text, itf_source)
    spec = parse_process_spec(spec_text, spec_source)

    rstm2 = spec["RSTM2"]
    if not rstm2.minimum <= itf.rs_tm2 <= rstm2.maximum:
        raise StackError(
            f"TopMetal2 RPSQ {itf.rs_tm2 * 1e3:g} mohm/sq in {itf_source} lies outside "
            f"RSTM2 {rstm2.minimum * 1e3:g}..{rstm2.maximum * 1e3:g} mohm/sq in {spec_source}"
        )

    checks = (
        ("TopMetal2 THICKNESS", itf.t_tm2, "TTM2"),
        ("TopMetal1 THICKNESS", itf.t_tm1, "TTM1"),
        ("oxide between TopMetal1 and TopMetal2", itf.t_ox12, "TILTM2"),
    )
    for label, value, name in checks:
        target = spec[name].target
        if not _agree(value, target):
            raise StackError(
                f"{label} {value * 1e9:g} nm in {itf_source} differs from "
                f"{name} {target * 1e9:g} nm in {spec_source} by more than 1%"
            )

    rstm1 = spec["RSTM1"]
    rsblk = spec["RSBLK"]
    return Stack(
        t_tm2=itf.t_tm2,
        rs_tm2=itf.rs_tm2,
        t_tm1=itf.t_tm1,
        rs_tm1=itf.rs_tm1,
        t_ox=itf.t_ox,
        er_ox=itf.er_ox,
        eps_ox=itf.er_ox * EPSILON_0,
        t_ox12=itf.t_ox12,
        er_ox12=itf.er_ox12,
        eps_ox12=itf.er_ox12 * EPSILON_0,
        t_ox1=itf.t_ox1,
        er_ox1=itf.er_ox1,
        eps_ox1=itf.er_ox1 * EPSILON_0,
        rs_tm2_min=rstm2.minimum,
        rs_tm2_typ=rstm2.target,
        rs_tm2_max=rstm2.maximum,
        rs_tm1_min=rstm1.minimum,
        rs_tm1_typ=rstm1.target,
        rs_tm1_max=rstm1.maximum,
        tc1_tm2=spec["TC1RSTM2"].target,
        tc1_tm1=spec["TC1RSTM1"].target,
        rho_sub_min=rsblk.minimum,
        rho_sub_typ=rsblk.target,
        rho_sub_max=rsblk.maximum,
    )


# KIT FILES

def read_itf_text(path):
    path = Path(path)
    if not path.is_file():
        raise StackError(f"{path}: ITF file not found")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise StackError(f"{path}: cannot read ITF file ({error})") from error


def read_spec_text(path):
    path = Path(path)
    if not path.is_file():
        raise StackError(f"{path}: process specification not found")
    if shutil.which("pdftotext") is None:
        raise StackError(f"{path}: pdftotext (poppler-utils) is not installed")

    result = subprocess.run(
        ["pdftotext", "-layout", "-enc", "UTF-8", str(path), "-"],
        capture_output=True,
        check=False,
    )
    if result.returncode != 0:
        message = result.stderr.decode("utf-8", "replace").strip()
        raise StackError(f"{path}: pdftotext failed with code {result.returncode} ({message})")
    return result.stdout.decode("utf-8", "replace")


@functools.lru_cache(maxsize=None)
def _load_stack(pdk_root, pdk):
    if pdk != KIT_NAME:
        raise StackError(f"PDK {pdk!r} is not supported, only {KIT_NAME}")

    kit = Path(pdk_root) / pdk
    if not kit.is_dir():
        raise StackError(f"{kit}: kit folder not found")

    itf_path = kit / ITF_FILE
    spec_path = kit / SPEC_FILE
    return build_stack(
        read_itf_text(itf_path),
        read_spec_text(spec_path),
        itf_source=str(itf_path),
        spec_source=str(spec_path),
    )


def load_stack(pdk_root=None, pdk=KIT_NAME):
    """Stack of the kit under pdk_root (default $PDK_ROOT), cached per kit."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise StackError("PDK_ROOT is not set and no pdk_root was given")
    return _load_stack(os.path.abspath(os.fspath(pdk_root)), pdk)

import math
from dataclasses import dataclass

import gdstk

from dubtank.inductor.geometry import GRID_NM
from dubtank.kit import drc_rule
from dubtank.layout.draw import DrawError, Drawn, contact, port_pin, rect, substrate_tie
from dubtank.layout.kitcells import add_cell, held, kit_device, size_um, tech_value, whole
from dubtank.layout.layers import LAYERS

KINDS = ("rppd", "rhigh")
WIDTH_RULE = {"rppd": "Rppd.a", "rhigh": "Rhi.a"}
IMPLANT_RULE = {"rppd": "Rppd.b", "rhigh": "Rhi.c"}  # implant enclosure of the stripe
WIDTH_STEP_NM = 10  # keeps the PCell's contact pads, and so the pins, centred on the grid

# Layers that the kit's PCell must draw, by GDS number
EXTBLOCK = (111, 0)
NSD = LAYERS["nSD"]
TEXT = LAYERS["TEXT"]

# Wiring
PIN_NM = 1000  # Metal1 past each contact pad, which is the port's pin
TIE_GAP_NM = 1000  # device's outermost shape to the tie's pSD
TIE_WIDTH_NM = 360
TIE_IMPLANT_NM = 100


@dataclass(frozen=True)
class Model:
    """The kit's typical resistor model at 27 C (corner res_typ), lengths in um.

    width_offset is applied twice by the kit: once in the subcircuit's weff and again as the r3_cmc model's xw.
    """
    sheet_ohm: float
    width_offset_um: float
    end_ohm_um: float  # rzspec, at each end, divided by the drawn width
    kappa: float = 1.85  # a bend counts 2 weff / kappa of length, plus ps


MODELS = {
    "rppd": Model(sheet_ohm=260.0, width_offset_um=0.006, end_ohm_um=35.0),
    "rhigh": Model(sheet_ohm=1360.0, width_offset_um=-0.04, end_ohm_um=80.0),
}


def kit_limits(kind):
    """The kit PCell's own range for a resistor kind, sizes in um (the PCell clamps or ignores what lies outside)."""
    limits = {key: tech_value(f"{kind}_{key}", size_um) for key in ("minL", "maxL", "maxW", "minPS", "maxPS")}
    limits["maxB"] = tech_value(f"{kind}_maxB", whole)
    return limits


def _nm(name, value, step):
    """A size in um as whole nm on a step, or a DrawError naming the size."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DrawError(f"{name} = {value!r} is not a finite number")
    size = round(value * 1000)
    if abs(value * 1000 - size) > 1e-6 or size % step:
        raise DrawError(f"{name} = {value} um is not on the {step} nm grid")
    return size


def check_request(kind, w, l, bends, ps):
    """Refuse what the kit's PCell would clamp, ignore or draw broken; sizes in um."""
    if kind not in KINDS:
        raise DrawError(f"resistor kind {kind!r} is not one of {', '.join(KINDS)}")
    limits = kit_limits(kind)
    _nm("w", w, WIDTH_STEP_NM)
    _nm("l", l, GRID_NM)
    _nm("ps", ps, GRID_NM)
    if not isinstance(bends, int) or isinstance(bends, bool) or not 0 <= bends <= limits["maxB"]:
        raise DrawError(f"{kind} bends {bends!r} is outside the kit's range 0 to {limits['maxB']} ({kind}_maxB)")

    least_width = drc_rule(WIDTH_RULE[kind])
    if w < least_width:
        raise DrawError(f"{kind} w {w} um is below {WIDTH_RULE[kind]} ({least_width:g} um)")
    if w > limits["maxW"]:
        raise DrawError(f"{kind} w {w} um is above the kit's {kind}_maxW ({limits['maxW']:g} um)")
    if l < limits["minL"]:
        raise DrawError(f"{kind} l {l} um is below the kit's {kind}_minL ({limits['minL']:g} um)")
    if l > limits["maxL"]:
        raise DrawError(f"{kind} l {l} um is above the kit's {kind}_maxL ({limits['maxL']:g} um)")
    if bends and not limits["minPS"] <= ps <= limits["maxPS"]:
        raise DrawError(f"{kind} ps {ps} um is outside the kit's {kind}_minPS to {kind}_maxPS "
                        f"({limits['minPS']:g} to {limits['maxPS']:g} um)")

    # The implant and EXTBlock of neighbouring stripes must merge. Wider spaces left notches under pSD.b and EXTB.b,
    # rhigh devices that Magic did not extract, and rppd PCells that stopped part way (a Python error that KLayout
    # only prints), so they are refused.
    widest = 2 * round(drc_rule(IMPLANT_RULE[kind]) * 1000)
    if bends and round(ps * 1000) > widest:
        raise DrawError(f"{kind} ps {ps} um is above {widest} nm (twice {IMPLANT_RULE[kind]}); a bent {kind} needs "
                        f"its stripes' implants merged")


def model_ohm(kind, w, l, bends=0, ps=0.18):
    """The resistance of the kit's typical model at 27 C and low bias, in ohm; sizes in um."""
    check_request(kind, w, l, bends, ps)
    model = MODELS[kind]
    width = w + model.width_offset_um
    length = (bends + 1) * l + (2 / model.kappa * width + ps) * bends
    return model.sheet_ohm * length / (width + model.width_offset_um) + 2 * model.end_ohm_um / w


def _device(kind, w, l, bends, ps, lib):
    name = f"{kind}_w{round(w * 1000)}_l{round(l * 1000)}" + (f"_b{bends}_ps{round(ps * 1000)}" if bends else "")
    if held(lib, name) is not None:
        return held(lib, name)
    device = kit_device(kind, name, w=f"{w:g}u", l=f"{l:g}u", b=bends, ps=f"{ps:g}u")

    # the PCell writes its value label last, so a device without it was cut short
    layers = {(polygon.layer, polygon.datatype) for polygon in device.polygons}
    if not any((text.layer, text.texttype) == TEXT and text.text.startswith(f"{kind} r=") for text in device.labels):
        raise DrawError(f"the kit's {kind} PCell stopped before its end for w {w}, l {l}, b {bends}, ps {ps} um")
    if EXTBLOCK not in layers:
        raise DrawError(f"the kit's {kind} PCell drew no EXTBlock (111/0)")
    if kind == "rhigh" and NSD not in layers:
        raise DrawError("the kit's rhigh PCell drew no nSD (7/0)")
    if kind == "rppd" and NSD in layers:
        raise DrawError("the kit's rppd PCell drew nSD (7/0), which makes it an rhigh")
    return device


def _pads(device):
    """The device's two Metal1 contact pads in nm, PLUS first (the first stripe's lower end)."""
    pins = [polygon.bounding_box() for polygon in device.polygons
            if (polygon.layer, polygon.datatype) == LAYERS["Metal1.pin"]]
    if len(pins) != 2:
        raise DrawError(f"{device.name}: {len(pins)} Metal1 pins in the kit's device, not two")
    boxes = [tuple(round(value) for corner in pin for value in corner) for pin in pins]
    return sorted(boxes, key=lambda each: (each[0], each[1]))


def resistor_cell(name, kind, w, l, bends=0, ps=0.18, lib=None):
    """A kit rppd or rhigh with a Metal1 pin past each contact pad (A, B) and a ptap strip on its left (VSS)."""
    check_request(kind, w, l, bends, ps)
    device = _device(kind, w, l, bends, ps, lib)
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    (left, bottom), (right, top) = device.bounding_box()

    # PORTS
    ports = []
    for port, pad in zip("AB", _pads(device)):
        x0, y0, x1, y1 = pad
        pin = (x0, y0 - PIN_NM, x1, y0) if y1 <= 0 else (x0, y1, x1, y1 + PIN_NM)
        cell.add(rect(pin, "Metal1"))
        shapes, drawn = port_pin(port, "Metal1", pin, x1 - x0, "inout")
        cell.add(*shapes)
        ports.append(drawn)

    # SUBSTRATE TIE
    x0 = round(left) - TIE_GAP_NM - TIE_IMPLANT_NM - TIE_WIDTH_NM
    y0 = math.floor(bottom / GRID_NM) * GRID_NM
    tie, ground = substrate_tie(x0, y0, math.ceil(top) - y0, TIE_WIDTH_NM, TIE_IMPLANT_NM, contact())
    cell.add(*tie)
    ports.append(ground)

    if lib is not None:
        add_cell(lib, cell, [device])
    return Drawn(cell, tuple(ports))


def resistor_schematic(name, kind, w, l, bends, ps, generator, pins):
    check_request(kind, w, l, bends, ps)
    ohm = model_ohm(kind, w, l, bends, ps)
    return "\n".join([
        f"* Generated by {generator}; do not edit.",
        f"* {kind}, {ohm / 1000:.4g} kohm in the kit's typical model at 27 C",
        f".subckt {name} {' '.join(pins)}",
        f"XR1 A B VSS {kind} w={w:g}u l={l:g}u b={bends} ps={ps:g}u",
        ".ends",
    ]) + "\n"


class ResistorDesign:
    """A kit poly resistor, rppd or rhigh, with its substrate tie (ports A, B, VSS).

    w is the stripe's width and l the length of each of the bends + 1 stripes, both in um, as the kit's PCell and
    model take them; ps is the space between stripes.
    """
    kind = "resistor"

    def __init__(self, name, kind, w, l, bends=0, ps=0.18):
        check_request(kind, w, l, bends, ps)
        self.name = name
        self.device = kind
        self.w = w
        self.l = l
        self.bends = bends
        self.ps = ps

    @property
    def model_ohm(self):
        """The kit's typical model at 27 C, in ohm."""
        return model_ohm(self.device, self.w, self.l, self.bends, self.ps)

    def draw(self, lib=None):
        return resistor_cell(self.name, self.device, self.w, self.l, self.bends, self.ps, lib)

    def schematic(self, generator):
        pins = [port.name for port in self.draw().ports]
        return resistor_schematic(self.name, self.device, self.w, self.l, self.bends, self.ps, generator, pins)

import math

import gdstk

from dubtank.inductor.geometry import GRID_NM
from dubtank.kit import drc_rule
from dubtank.layout import mim
from dubtank.layout.draw import DrawError, Drawn, cut_rule, port_pin, rect, via1, via1_under, via2, via_array
from dubtank.layout.guard import RING_WIDTH_NM, box_around, guard_ring
from dubtank.layout.hbt import BASE_PAD_NM, collector_pad_nm
from dubtank.layout.kitcells import add_cell, held, kit_device, size_um, tech_value
from dubtank.rules.guard_ring import Device, Group

RATIO_RANGE = (12, 20)
FINGERS_MAX = 4
FINGER_WIDTH_MIN = 0.3  # um; signoff's note on IHP PCells

# A unit below W/L 10, or shorter than 0.5 um, needs so much VGS that VB reaches VTANK at fs_capwcs, which
# forward-biases the pair's base-collector junctions at rest. Units at the bound keep VB 64 to 84 mV below VTANK there.
ASPECT_MIN = 10
BIAS_LENGTH_MIN = 0.5

# Cascode of the reference device and the replica npn13G2
CASCODE = {"w": 3.0, "l": 1.0, "fingers": 1}
REPLICA_NX = 1

# VB's cap_cmim sets the bias loop's dominant pole. 1.4 fF per um2 of gate on X keeps the loop's phase margin above
# 60 degrees at every corner with the pair hanging from VB, because the second pole is X's gate capacitance.
COMPENSATION_F_PER_UM2 = 1.4e-15
COMPENSATION_STEP_NM = 100

# nmos PCell geometry in nm: its Activ starts at the origin, and its source and drain stripes are Metal1 over Cont
STRIPE_NM = (70, 230)
GATE_OFFSET_NM = 340
GATE_SPACE_NM = 380  # gate to gate, across one stripe
POLY_END_NM = 180

# Gate bar above each device's Activ, with its Metal1 pad
BAR_NM = (180, 780)
PAD_NM = (250, 710)
STUB_NM = 290  # widened drain Metal1 and its Metal2 stub, a Via1 with 50 nm on each side

# Placement and wiring
UNIT_GAP_NM = 1000
RING_GAP_NM = 1000
NPN_GAP_NM = 1000  # nmos Activ to the npn13G2's pSD
NPN_HALF_NM = 3350  # the npn13G2's pSD beyond its origin
LEAD_WIDTH_NM = 1000
BUS_WIDTH_NM = 1000
BUS_SPACE_NM = 1000
BUS_GAP_NM = 1000
PIN_NM = 1000
LEAD_NM = 2000
CAP_GAP_NM = 1000  # VB bus to the cap's plate, and the plate's stub to the ring's corner


def check_request(ratio, fingers, finger_width, length):
    if not isinstance(ratio, int) or ratio % 2 or not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        raise DrawError(f"mirror ratio {ratio!r}: the tail takes an even number of units from {RATIO_RANGE[0]} to "
                        f"{RATIO_RANGE[1]}, half on each side of the reference device")
    if not isinstance(fingers, int) or not 1 <= fingers <= FINGERS_MAX:
        raise DrawError(f"{fingers!r} fingers per unit is outside 1 to {FINGERS_MAX}")
    widest = tech_value("nmos_maxW", size_um)
    if not FINGER_WIDTH_MIN <= finger_width <= widest or _off_grid(finger_width, 10):
        raise DrawError(f"finger width {finger_width} um must lie in {FINGER_WIDTH_MIN} to {widest:g} um on a "
                        f"10 nm multiple, or the PCell draws no contacts")
    shortest, longest = tech_value("nmos_minL", size_um), tech_value("nmos_maxL", size_um)
    if not shortest <= length <= longest or _off_grid(length, 10):
        raise DrawError(f"length {length} um lies outside the kit's {shortest:g} to {longest:g} um or off the "
                        f"10 nm grid")
    if length < BIAS_LENGTH_MIN or fingers * finger_width < ASPECT_MIN * length - 1e-9:
        raise DrawError(f"a unit of {fingers} x {finger_width} um by {length} um is shorter than {BIAS_LENGTH_MIN} um "
                        f"or below W/L {ASPECT_MIN}, so its VGS lifts VB too close to VTANK")
    compensation_side(ratio, fingers, finger_width, length)


def gate_area(ratio, fingers, finger_width, length):
    """Gate area on X in um2: the tail, the reference and the two replica units."""
    return (ratio + 3) * fingers * finger_width * length


def compensation_side(ratio, fingers, finger_width, length):
    """Side in um of VB's square cap_cmim, on a 100 nm step."""
    target = COMPENSATION_F_PER_UM2 * gate_area(ratio, fingers, finger_width, length)
    densities = mim.kit_densities()
    least, greatest = mim.side_limits_nm()
    side = max(least, COMPENSATION_STEP_NM)
    side = math.ceil(side / COMPENSATION_STEP_NM) * COMPENSATION_STEP_NM
    while mim.unit_capacitance(side / 1000, densities) < target:
        side += COMPENSATION_STEP_NM
        if side > greatest:
            raise DrawError(f"VB needs {target * 1e12:.2f} pF, more than one cap_cmim of {greatest / 1000:g} um holds")
    return side / 1000


def _off_grid(value_um, step_nm):
    return abs(value_um * 1000 / step_nm - round(value_um * 1000 / step_nm)) > 1e-6


def row_order(ratio):
    """Kind of each unit along the row: the reference device in the middle, the replica beside it, the tail split
    evenly outside them, and a dummy at each end."""
    half = "T" * (ratio // 2)
    return "D" + half + "R" + "M" + "R" + half + "D"


def _unit_params(finger_width, fingers, length):
    return {"w": f"{round(finger_width * fingers * 1000)}n", "l": f"{round(length * 1000)}n", "ng": fingers}


def _device(lib, finger_width, fingers, length):
    name = f"nmos_w{round(finger_width * fingers * 1000)}n_l{round(length * 1000)}n_ng{fingers}"
    return held(lib, name) or kit_device("nmos", name, **_unit_params(finger_width, fingers, length))


def _stripes(fingers, length_nm):
    """x ranges of the source and drain stripes, sources at even places."""
    pitch = length_nm + GATE_SPACE_NM
    return [(STRIPE_NM[0] + index * pitch, STRIPE_NM[1] + index * pitch) for index in range(fingers + 1)]


def _width(fingers, length_nm):
    return 2 * STRIPE_NM[0] + (STRIPE_NM[1] - STRIPE_NM[0]) + fingers * (length_nm + GATE_SPACE_NM)


class _Unit:
    """A placed nmos: origin, size and the shapes that tie its stripes and gate."""

    def __init__(self, device, x, fingers, finger_width_nm, length_nm):
        self.device = device
        self.x = x
        self.fingers = fingers
        self.height = finger_width_nm
        self.length = length_nm
        self.width = _width(fingers, length_nm)

    def stripes(self):
        return [(self.x + low, self.x + high) for low, high in _stripes(self.fingers, self.length)]

    def sources(self):
        return self.stripes()[0::2]

    def drains(self):
        return self.stripes()[1::2]

    def gate_bar(self):
        """Poly bar over every gate end above the Activ, its Cont row, and the Metal1 pad over the whole unit."""
        top = self.height
        first = self.x + GATE_OFFSET_NM
        last = first + (self.fingers - 1) * (self.length + GATE_SPACE_NM) + self.length
        rule = cut_rule("Cont", "Cnt.a", "Cnt.b", "Cnt.d")

        # one finger shorter than a contact gets a bar widened evenly about its gate
        short = rule.size + 2 * rule.enclosure - (last - first)
        if short > 0:
            widen = -(-short // (2 * GRID_NM)) * GRID_NM
            first, last = first - widen, last + widen
        bar = (first, top + BAR_NM[0], last, top + BAR_NM[1])
        cuts = via_array(bar[0], bar[1], bar[2] - bar[0], bar[3] - bar[1], rule)
        shapes = [rect(bar, "GatPoly")] + [rect(cut, "Cont") for cut in cuts]
        shapes.append(rect(self.pad(), "Metal1"))
        return shapes

    def pad(self):
        return (self.x, self.height + PAD_NM[0], self.x + self.width, self.height + PAD_NM[1])

    def up(self, stripe):
        """Metal1 from a stripe up into the gate pad."""
        return rect((stripe[0], self.height, stripe[1], self.height + PAD_NM[0]), "Metal1")

    def down(self, stripe, floor):
        """Metal1 from a stripe down to the ring at y = floor."""
        return rect((stripe[0], floor, stripe[1], 0), "Metal1")


def _drain_stub(stripe, height, bottom):
    """Widened Metal1 over a drain stripe, a Via1 column along it and a Metal2 stub down to y = bottom."""
    middle = (stripe[0] + stripe[1]) // 2
    x0 = middle - STUB_NM // 2
    x0 -= x0 % GRID_NM
    rule = via1()

    # V1.c1's endcap holds from the cut itself, so the array's own enclosure counts towards it
    endcap = round(drc_rule("V1.c1") * 1000)
    inset = endcap - rule.enclosure
    cuts = via_array(x0, inset, STUB_NM, height - 2 * inset, rule)
    top = max(cut[3] for cut in cuts) + endcap

    # a narrow finger's Metal1 grows below the Activ to M1.d's area
    least = round(drc_rule("M1.d") * 1e6)
    floor = min(0, height - -(-least // (STUB_NM * GRID_NM)) * GRID_NM)
    shapes = [rect((x0, floor, x0 + STUB_NM, height), "Metal1"), rect((x0, bottom, x0 + STUB_NM, top), "Metal2")]
    shapes += [rect(cut, "Via1") for cut in cuts]
    return shapes, x0


def _via2_at(x0, width, bus):
    return [rect(cut, "Via2") for cut in via_array(x0, bus, width, BUS_WIDTH_NM, via2())]


def mirror_cell(name, ratio, fingers, finger_width, length, lib=None):
    """The tail mirror with its base-bias branch in one guard ring, and the tail group that the ring must surround.

    Returns the drawing and its group. The units share one row: dummy, half the tail, replica, reference, replica,
    half the tail, dummy. The cascode and the replica npn13G2 sit to the row's right. Gates of the tail, reference and
    replica join on a Metal1 rail over their gate bars; drains leave downwards on Metal2 to Metal3 buses below the ring.
    """
    check_request(ratio, fingers, finger_width, length)
    height = round(finger_width * 1000)
    length_nm = round(length * 1000)
    unit = _device(lib, finger_width, fingers, length)
    cascode = _device(lib, CASCODE["w"], CASCODE["fingers"], CASCODE["l"])
    npn = held(lib, f"npn13G2_nx{REPLICA_NX}") or kit_device("npn13G2", f"npn13G2_nx{REPLICA_NX}", Nx=REPLICA_NX)

    cell = gdstk.Cell(name)
    order = row_order(ratio)
    units = []
    x = 0
    for _ in order:
        units.append(_Unit(unit, x, fingers, height, length_nm))
        x += units[-1].width + UNIT_GAP_NM
    row_right = x - UNIT_GAP_NM

    # replica npn13G2 with its emitter level with the gate rail, then the cascode
    rail_y = height + (PAD_NM[0] + PAD_NM[1]) // 2
    npn_x = row_right + NPN_GAP_NM + NPN_HALF_NM
    cascode_unit = _Unit(cascode, npn_x + NPN_HALF_NM + NPN_GAP_NM, CASCODE["fingers"],
                         round(CASCODE["w"] * 1000), round(CASCODE["l"] * 1000))

    references = [gdstk.Reference(each.device, (each.x, 0)) for each in units]
    references.append(gdstk.Reference(npn, (npn_x, rail_y)))
    references.append(gdstk.Reference(cascode, (cascode_unit.x, 0)))
    cell.add(*references)
    for each in units + [cascode_unit]:
        cell.add(*each.gate_bar())

    ring_inner = box_around(references + [rect(units[0].pad(), "Metal1")], RING_GAP_NM)
    drawn_ring = guard_ring(ring_inner, pin_x=ring_inner[0] + RING_GAP_NM // 2)
    cell.add(*drawn_ring.shapes)
    floor = ring_inner[1]

    # buses below the ring, nearest first
    near = drawn_ring.outer[1] - BUS_GAP_NM - BUS_WIDTH_NM
    buses = {"D0": near, "TAIL": near - BUS_WIDTH_NM - BUS_SPACE_NM,
             "VB": near - 2 * (BUS_WIDTH_NM + BUS_SPACE_NM)}
    x_left = drawn_ring.outer[0] - LEAD_NM
    x_right = drawn_ring.outer[2] + LEAD_NM

    # sources to the ring, gates and replica drains to the rail, other drains down to their buses
    spans = {"TAIL": [], "D0": [], "VB": []}
    for kind, each in zip(order, units):
        for stripe in each.sources():
            cell.add(each.down(stripe, floor))
        if kind == "D":
            cell.add(*[each.up(stripe) for stripe in each.stripes()])
            cell.add(*[each.down(stripe, floor) for stripe in each.drains()])
        elif kind == "R":
            cell.add(*[each.up(stripe) for stripe in each.drains()])
        else:
            net = "TAIL" if kind == "T" else "D0"
            for stripe in each.drains():
                shapes, stub_x = _drain_stub(stripe, height, buses[net])
                cell.add(*shapes, *_via2_at(stub_x, STUB_NM, buses[net]))
                spans[net] += [stub_x, stub_x + STUB_NM]
    first_gate = units[1].pad()
    last_gate = units[-2].pad()
    cell.add(rect((first_gate[0], first_gate[1], last_gate[2], last_gate[3]), "Metal1"))

    # emitter of the replica npn13G2 to the rail, over the right dummy on Metal2
    rail_cuts = via1_under(last_gate[2] - LEAD_WIDTH_NM, first_gate[1], LEAD_WIDTH_NM, first_gate[3] - first_gate[1])
    cell.add(*[rect(cut, "Via1") for cut in rail_cuts])
    cell.add(rect((last_gate[2] - LEAD_WIDTH_NM, first_gate[1], npn_x, first_gate[3]), "Metal2"))

    # npn13G2 base down to VB, collector up to the VTANK port
    base = via1_under(npn_x - LEAD_WIDTH_NM // 2, rail_y + BASE_PAD_NM[0], LEAD_WIDTH_NM,
                       BASE_PAD_NM[1] - BASE_PAD_NM[0])
    enclosure = round(drc_rule("Mn.c") * 1000)
    base_top = max(cut[3] for cut in base) + enclosure
    cell.add(rect((npn_x - LEAD_WIDTH_NM // 2, buses["VB"], npn_x + LEAD_WIDTH_NM // 2, base_top), "Metal2"))
    cell.add(*[rect(cut, "Via1") for cut in base], *_via2_at(npn_x - LEAD_WIDTH_NM // 2, LEAD_WIDTH_NM, buses["VB"]))
    spans["VB"] += [npn_x - LEAD_WIDTH_NM // 2, npn_x + LEAD_WIDTH_NM // 2]
    collector = collector_pad_nm(REPLICA_NX)
    upper = via1_under(npn_x - LEAD_WIDTH_NM // 2, rail_y + collector[0], LEAD_WIDTH_NM, collector[1] - collector[0])
    lead_bottom = min(cut[1] for cut in upper) - enclosure
    lead_top = drawn_ring.outer[3] + LEAD_NM
    vtank = (npn_x - LEAD_WIDTH_NM // 2, lead_bottom, npn_x + LEAD_WIDTH_NM // 2, lead_top)
    cell.add(rect(vtank, "Metal2"), *[rect(cut, "Via1") for cut in upper])

    # cascode: gate and drain to VB, source to D0
    source, drain = cascode_unit.stripes()
    cell.add(cascode_unit.up(drain))
    shapes, stub_x = _drain_stub(source, cascode_unit.height, buses["D0"])
    cell.add(*shapes, *_via2_at(stub_x, STUB_NM, buses["D0"]))
    spans["D0"] += [stub_x, stub_x + STUB_NM]
    pad = cascode_unit.pad()
    middle = (drain[0] + drain[1]) // 2 - STUB_NM // 2
    middle -= middle % GRID_NM
    endcap = round(drc_rule("V1.c1") * 1000)
    cuts = via_array(middle, pad[1] + endcap, STUB_NM, pad[3] - pad[1] - 2 * endcap, via1())
    cell.add(*[rect(cut, "Via1") for cut in cuts])
    cell.add(rect((middle, buses["VB"], middle + STUB_NM, pad[3]), "Metal2"))
    cell.add(*_via2_at(middle, STUB_NM, buses["VB"]))
    spans["VB"] += [middle, middle + STUB_NM]

    # VB'S CAP_CMIM
    # Below the VB bus, its top plate rises to the bus and its bottom plate leaves on Metal5 and Metal4 for the ring's
    # lower left corner, where no drain stub crosses the ring.
    side_nm = round(compensation_side(ratio, fingers, finger_width, length) * 1000)
    cap = held(lib, mim.cmim_name(side_nm)) or mim.cmim_device(side_nm)
    plate = round(drc_rule("Mim.c") * 1000)
    corner_x, corner_y = ring_inner[0] - RING_WIDTH_NM, ring_inner[1] - RING_WIDTH_NM
    vb_bus = buses["VB"]
    cap_x = corner_x + RING_WIDTH_NM + CAP_GAP_NM + plate
    cap_y = vb_bus - CAP_GAP_NM - plate - side_nm
    cell.add(gdstk.Reference(cap, (cap_x, cap_y)))

    stub = (corner_x, cap_y + side_nm + plate - LEAD_WIDTH_NM, cap_x, cap_y + side_nm + plate)
    cell.add(rect(stub, "Metal5"))
    cell.add(*[rect(cut, "Via4") for cut in via_array(corner_x, stub[1], RING_WIDTH_NM, LEAD_WIDTH_NM,
                                                       mim.via_rule("Via4"))])
    cell.add(rect((corner_x, stub[1], corner_x + RING_WIDTH_NM, corner_y + RING_WIDTH_NM), "Metal4"))
    cell.add(*mim.via_stack(corner_x, corner_y, RING_WIDTH_NM, RING_WIDTH_NM))

    wide = round(drc_rule("TM1.a") * 1000)
    size = round(drc_rule("TV1.a") * 1000)
    centre = cap_x + side_nm // 2
    centre -= centre % GRID_NM
    top_via = (centre - size // 2, vb_bus + (BUS_WIDTH_NM - size) // 2, centre + size // 2,
               vb_bus + (BUS_WIDTH_NM + size) // 2)
    strip_top = top_via[3] + round(drc_rule("TV1.d") * 1000)
    cell.add(rect(top_via, "TopVia1"), rect((centre - wide // 2, cap_y + side_nm // 2, centre + wide // 2, strip_top),
                                            "TopMetal1"))
    landing = (centre + wide // 2 - BUS_WIDTH_NM, vb_bus, centre + wide // 2 + LEAD_WIDTH_NM, vb_bus + BUS_WIDTH_NM)
    cell.add(rect((centre - wide // 2, vb_bus, landing[2], vb_bus + BUS_WIDTH_NM), "Metal5"))
    cell.add(rect(landing, "Metal4"))
    for layer in ("Via4", "Via3"):
        cell.add(*[rect(cut, layer) for cut in via_array(landing[2] - LEAD_WIDTH_NM, vb_bus, LEAD_WIDTH_NM,
                                                          BUS_WIDTH_NM, mim.via_rule(layer))])
    spans["VB"] += [centre - wide // 2, landing[2]]

    # buses: TAIL leaves to the left, VB to the right
    spans["TAIL"].append(x_left)
    spans["VB"].append(x_right)
    for net, y in buses.items():
        cell.add(rect((min(spans[net]), y, max(spans[net]), y + BUS_WIDTH_NM), "Metal3"))

    ports = []
    shapes, drawn = port_pin("VB", "Metal3", (x_right - PIN_NM, buses["VB"], x_right, buses["VB"] + BUS_WIDTH_NM),
                             BUS_WIDTH_NM, "input")
    cell.add(*shapes)
    ports.append(drawn)
    shapes, drawn = port_pin("TAIL", "Metal3", (x_left, buses["TAIL"], x_left + PIN_NM, buses["TAIL"] + BUS_WIDTH_NM),
                             BUS_WIDTH_NM, "inout")
    cell.add(*shapes)
    ports.append(drawn)
    shapes, drawn = port_pin("VTANK", "Metal2", (vtank[0], vtank[3] - PIN_NM, vtank[2], vtank[3]), LEAD_WIDTH_NM,
                             "supply")
    cell.add(*shapes)
    ports.append(drawn)
    ports.append(drawn_ring.port)

    if lib is not None:
        add_cell(lib, cell, [unit, cascode, npn, cap])
    group = Group("tail", tuple(Device(unit.name, each.x / 1000, 0.0) for kind, each in zip(order, units)
                                if kind in "TM"))
    return Drawn(cell, tuple(ports)), group


def mirror_schematic(name, ratio, fingers, finger_width, length, generator, pins):
    """The mirror's subcircuit, one line per placed device in the row's order."""
    check_request(ratio, fingers, finger_width, length)
    unit = f"w={_um(finger_width * fingers)}u l={_um(length)}u ng={fingers}"
    side = _um(compensation_side(ratio, fingers, finger_width, length))
    lines = [
        f"* Generated by {generator}; do not edit.",
        f"* tail mirror 1:{ratio} with the base-bias branch, units of {fingers} x {_um(finger_width)} um by "
        f"{_um(length)} um, placed {row_order(ratio)}",
        f".subckt {name} {' '.join(pins)}",
        f"XC VB VB D0 VSS sg13_lv_nmos w={_um(CASCODE['w'])}u l={_um(CASCODE['l'])}u ng={CASCODE['fingers']}",
        f"XQR VTANK VB X VSS npn13G2 Nx={REPLICA_NX}",
        f"XCB VB VSS cap_cmim w={side}u l={side}u",
    ]
    counts = {"T": 0, "R": 0, "D": 0}
    for kind in row_order(ratio):
        if kind == "M":
            lines.append(f"XM0 D0 X VSS VSS sg13_lv_nmos {unit}")
            continue
        counts[kind] += 1
        terminals = {"T": "TAIL X VSS VSS", "R": "X X VSS VSS", "D": "VSS VSS VSS VSS"}[kind]
        lines.append(f"X{kind}{counts[kind]} {terminals} sg13_lv_nmos {unit}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _um(value):
    return f"{round(value, 6):g}"

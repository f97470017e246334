import math
import re
from dataclasses import dataclass
from functools import lru_cache

import gdstk

from dubtank.inductor.geometry import GRID_NM
from dubtank.kit import KitError, drc_rule, kit_root
from dubtank.layout.draw import DrawError, Drawn, cut_rule, port_pin, rect, via1_under, via_array
from dubtank.layout.guard import RING_WIDTH_NM, guard_ring
from dubtank.layout.kitcells import add_cell, held, kit_device
from dubtank.layout.layers import LAYERS
from dubtank.rules.guard_ring import Device, Group
from dubtank.stack import NUMBER, SPEC_FILE, StackError, read_spec_text, spec_section

UNIT_SIDE_UM = 1.915  # the grid side nearest 5.8 fF (the fine unit Cf) at the process specification's densities
UNIT_TARGET_F = 5.8e-15
UNITS_MAX = 127  # the whole 7-bit trim ladder in units

# Layers that the kit's cmim PCell draws, by GDS number
MIM = (36, 0)
VMIM = (129, 0)

# Wiring in each tile, in nm
STUB_GAP_NM = 300  # Metal5 plate to the top plate's landing, and stubs to the next plate
PLATE_SPACE_NM = 600  # Mn.f, which a wide unit's plates need
B_STUB_NM = 500
TRACK_WIDTH_NM = 500
TRACK_SPACE_NM = 300

# Around the array
RING_GAP_NM = 1000
BUS_WIDTH_NM = 1000
BUS_SPACE_NM = 1000
BUS_GAP_NM = 1000
PIN_NM = 1000
LEAD_NM = 2000

# Process specification, section 2.12
DENSITY_ROWS = {"CMIMA": ("fF/um2", 1e-3), "CMIMP": ("aF/um", 1e-12)}  # unit as printed, and its scale to SI
CONDITION = re.compile(r"[A-Z]\.[a-z0-9]+")


@dataclass(frozen=True)
class Densities:
    """The MIM's capacitance per area (F/m2) and per perimeter (F/m)."""
    area: float
    perimeter: float


def read_densities(text, source):
    """The MIM's target area and perimeter capacitance from the process specification's text."""
    lines = spec_section(text, "2.12", source)
    values = {}
    for name, (unit, scale) in DENSITY_ROWS.items():
        found = [line for line in lines if name in line.split()]
        if len(found) != 1:
            raise StackError(f"{source}: row {name} appears {len(found)} times in section 2.12")
        tokens = found[0].split()
        tokens = tokens[tokens.index(name) + 1:]
        printed = tokens[0].replace("µ", "u").replace("μ", "u").replace("²", "2") if tokens else ""
        if printed != unit:
            raise StackError(f"{source}: row {name} has unit {tokens[:1]!r}, expected {unit}")
        # min, target and max, or the target alone, then the measurement condition (A.k)
        printed_values = tokens[1:-1] if tokens and CONDITION.fullmatch(tokens[-1]) else tokens[1:]
        if len(printed_values) not in (1, 3) or not all(NUMBER.fullmatch(value) for value in printed_values):
            raise StackError(f"{source}: cannot read the values of row {name} from {found[0].strip()!r}")
        numbers = [float(value) for value in printed_values]
        if numbers != sorted(numbers):
            raise StackError(f"{source}: row {name} has min, target and max out of order ({found[0].strip()!r})")
        target = numbers[len(numbers) // 2]
        if not target > 0:
            raise StackError(f"{source}: row {name} reads {target}, which is not positive")
        values[name] = target * scale
    return Densities(area=values["CMIMA"], perimeter=values["CMIMP"])


@lru_cache(maxsize=None)
def kit_densities():
    """The densities of the installed kit's process specification."""
    path = kit_root() / SPEC_FILE
    return read_densities(read_spec_text(path), str(path))


def unit_capacitance(side_um, densities):
    """A square unit's capacitance in F from the area and perimeter densities."""
    side = side_um * 1e-6
    return densities.area * side * side + densities.perimeter * 4 * side


# REQUEST

def side_limits_nm():
    """The least and greatest unit side on the grid: MIM.a and MIM.f below, MIM.g above."""
    least = max(drc_rule("Mim.a"), math.sqrt(drc_rule("Mim.f"))) * 1000
    greatest = math.sqrt(drc_rule("Mim.g")) * 1000
    return math.ceil(least / GRID_NM - 1e-9) * GRID_NM, math.floor(greatest / GRID_NM + 1e-9) * GRID_NM


def parse_weights(weights):
    """Weights as a tuple, from a tuple or list, one integer, or comma-separated text such as '1,2,4'."""
    if isinstance(weights, str):
        parts = [part.strip() for part in weights.split(",")]
        if not all(part.lstrip("-").isdigit() for part in parts):
            raise DrawError(f"weights {weights!r} are not integers separated by commas")
        return tuple(int(part) for part in parts)
    if isinstance(weights, int) and not isinstance(weights, bool):
        return (weights,)
    if isinstance(weights, (tuple, list)):
        return tuple(weights)
    raise DrawError(f"weights {weights!r} are neither a tuple of integers nor text such as '1,2,4'")


def check_request(weights, side):
    if not weights:
        raise DrawError("an array needs at least one weight")
    for weight in weights:
        if isinstance(weight, bool) or not isinstance(weight, int) or weight < 1:
            raise DrawError(f"weight {weight!r} is not a positive whole number of units")
    if sum(weights) > UNITS_MAX:
        raise DrawError(f"{sum(weights)} units in weights {weights} exceed {UNITS_MAX}, the whole trim ladder")
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side):
        raise DrawError(f"unit side {side!r} is not a finite number")
    side_nm = round(side * 1000)
    if abs(side * 1000 - side_nm) > 1e-6 or side_nm % GRID_NM:
        raise DrawError(f"unit side {side} um is not on the {GRID_NM} nm grid")
    least, greatest = side_limits_nm()
    if side_nm < least:
        raise DrawError(f"unit side {side} um is below {least / 1000:g} um (MIM.a, and MIM.f's least area)")
    if side_nm > greatest:
        raise DrawError(f"unit side {side} um is above {greatest / 1000:g} um (MIM.g's greatest area)")


# PLACEMENT

def core_shape(count, centred):
    """Rows and columns of the array inside the dummy ring for count units.

    The fewest cells with the ring come first, then the squarest, with no more rows than columns. A centred array has
    odd sides, so that a cell sits at its centre.
    """
    best = None
    for rows in range(1, count + 1):
        columns = -(-count // rows)
        if centred:
            if rows % 2 == 0:
                continue
            columns += 1 - columns % 2
        if columns < rows:
            break
        key = ((rows + 2) * (columns + 2), columns - rows)
        if best is None or key < best[0]:
            best = (key, (rows, columns))
    return best[1]


def placement(weights):
    """The weight index of each cell of the whole array, rows from the bottom; None is a dummy.

    Cells pair up by point symmetry about the centre, so that every weight's centroid lies there. The centre cell goes
    to the least odd weight. Any other odd weight, and the spare cells when they are odd in number, take one cell each
    of the nearest pairs, two by two. The farthest pairs left over are dummies, and the rest go out from the centre to
    the weight that lacks most of its share, so that every weight is spread over the whole array.
    """
    count = sum(weights)
    rows, columns = core_shape(count, any(weight % 2 for weight in weights))

    def mirror(cell):
        return rows - 1 - cell[0], columns - 1 - cell[1]

    def order(cell):
        down, across = 2 * cell[0] - (rows - 1), 2 * cell[1] - (columns - 1)
        return down * down + across * across, math.atan2(down, across)

    pairs, middle, seen = [], None, set()
    for cell in sorted(((row, column) for row in range(rows) for column in range(columns)), key=order):
        if cell in seen:
            continue
        seen |= {cell, mirror(cell)}
        if mirror(cell) == cell:
            middle = cell
        else:
            pairs.append((cell, mirror(cell)))

    core = {}
    left = list(weights)
    odd = sorted((index for index, weight in enumerate(weights) if weight % 2), key=lambda index: weights[index])
    if middle is not None:
        core[middle] = odd.pop(0) if odd else None
        if core[middle] is not None:
            left[core[middle]] -= 1
    spare = 2 * len(pairs) - sum(left)
    if spare % 2:
        odd.append(None)
        spare -= 1
    for first, second in zip(odd[0::2], odd[1::2]):
        cell, partner = pairs.pop(0)
        core[cell], core[partner] = first, second
        for index in (first, second):
            if index is not None:
                left[index] -= 1

    for cell, partner in pairs[len(pairs) - spare // 2:]:
        core[cell] = core[partner] = None
    share = [weight // 2 for weight in left]
    need = list(share)
    for cell, partner in pairs[:len(pairs) - spare // 2]:
        index = max((index for index in range(len(weights)) if need[index]),
                    key=lambda index: (need[index] / share[index], -index))
        core[cell] = core[partner] = index
        need[index] -= 1

    return tuple(tuple(core.get((row - 1, column - 1)) for column in range(columns + 2)) for row in range(rows + 2))


# TILE

def _grid_up(value):
    return math.ceil(value / GRID_NM) * GRID_NM


def _grid_down(value):
    return math.floor(value / GRID_NM) * GRID_NM


def _nm(rule):
    return round(drc_rule(rule) * 1000)


def via_rule(layer):
    return cut_rule(layer, "Vn.a", "Vn.b", "Vn.c", "Vn.c1", "Mn.c")


@dataclass(frozen=True)
class Tile:
    """One unit's place and wiring in nm, from its MIM's lower left corner; tracks lie in the channel above."""
    side: int
    pitch_x: int
    pitch_y: int
    plate: int  # Metal5 beyond the MIM
    cover: tuple  # TopMetal1 over the top plate's Vmim, at least TM1.a wide
    strip: tuple  # TopMetal1 from the cover up over the landing
    via: tuple  # TopVia1 onto the landing
    t_stub: tuple  # x range of the top plate's Metal5 stub
    b_stub: tuple  # x range of the bottom plate's Metal5 stub
    slots: int

    def slot(self, index):
        """y range of a track slot in the channel above the tile."""
        bottom = self.side + self.plate + STUB_GAP_NM + index * (TRACK_WIDTH_NM + TRACK_SPACE_NM)
        return bottom, bottom + TRACK_WIDTH_NM


def tile(side_nm, weight_count):
    """The tile of a unit side, with a channel of 2 weight_count + 1 track slots (T, VSS, then B mirrored)."""
    plate = _nm("Mim.c")
    wide = _nm("TM1.a")
    top_space = _nm("TM1.b")
    mim_space = _nm("Mim.e")
    via_size = _nm("TV1.a")

    # the kit draws TopMetal1 only just over its Vmim, narrower than TM1.a below a side of about 2.4 um
    drawn = cmim_top_metal(side_nm)
    centre = _grid_down((drawn[0] + drawn[2]) / 2)
    cover = (min(drawn[0], centre - wide // 2), min(drawn[1], centre - wide // 2), max(drawn[2], centre + wide // 2),
             max(drawn[3], centre + wide // 2))
    landing = side_nm + plate + STUB_GAP_NM
    via = (centre - via_size // 2, landing + _nm("TV1.c"), centre + via_size // 2, landing + _nm("TV1.c") + via_size)
    strip = (centre - wide // 2, centre, centre + wide // 2, via[3] + _nm("TV1.d"))
    half = via_size // 2 + _nm("TV1.c")
    t_stub = (centre - half, centre + half)
    b_stub = (-plate, -plate + B_STUB_NM)

    slots = 2 * weight_count + 1
    channel_top = landing + slots * (TRACK_WIDTH_NM + TRACK_SPACE_NM) - TRACK_SPACE_NM
    pitch_y = max(channel_top + STUB_GAP_NM + plate, strip[3] + mim_space, strip[3] + top_space - cover[1])
    pitch_x = max(side_nm + 2 * plate + PLATE_SPACE_NM, cover[2] - cover[0] + top_space, cover[2] + mim_space,
                  side_nm - cover[0] + mim_space, t_stub[1] + STUB_GAP_NM + plate)
    return Tile(side_nm, _grid_up(pitch_x), _grid_up(pitch_y), plate, cover, strip, via, t_stub, b_stub, slots)


def cmim_name(side_nm):
    return f"cmim_{side_nm}n"


def cmim_device(side_nm):
    return kit_device("cmim", cmim_name(side_nm), w=f"{side_nm / 1000:g}u", l=f"{side_nm / 1000:g}u")


@lru_cache(maxsize=None)
def cmim_top_metal(side_nm):
    """The TopMetal1 box in nm of the kit's cmim at a side, once its MIM, Metal5 and Vmim are as the tile needs."""
    boxes = {}
    for polygon in cmim_device(side_nm).polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.setdefault((polygon.layer, polygon.datatype), []).append((round(x0), round(y0), round(x1), round(y1)))
    plate = _nm("Mim.c")
    if boxes.get(MIM) != [(0, 0, side_nm, side_nm)]:
        raise KitError(f"the kit's cmim PCell drew MIM {boxes.get(MIM)}, not one {side_nm} nm square at its origin")
    if boxes.get(LAYERS["Metal5"]) != [(-plate, -plate, side_nm + plate, side_nm + plate)]:
        raise KitError(f"the kit's cmim PCell drew Metal5 {boxes.get(LAYERS['Metal5'])}, not the MIM grown by "
                       f"{plate} nm (MIM.c)")
    if not boxes.get(VMIM):
        raise KitError("the kit's cmim PCell drew no Vmim")
    top_metal = boxes.get(LAYERS["TopMetal1"], [])
    if len(top_metal) != 1:
        raise KitError(f"the kit's cmim PCell drew {len(top_metal)} TopMetal1 shapes, not one")
    return top_metal[0]


# DRAWING

def mim_cell(name, weights, side, lib=None):
    """The unit array in its tie ring, and the units that the ring must surround.

    Returns the drawing and its group. Each unit's top plate rises on TopMetal1 to a TopVia1 in the channel above its
    row and drops on Metal5 to its weight's Metal4 track there; its bottom plate drops on Metal5 to the channel below.
    T tracks leave to the left and B tracks to the right, to Metal3 buses outside the ring that carry the ports.
    Dummies land both plates on a VSS track in the middle of each channel, which ends on the ring.
    """
    check_request(weights, side)
    side_nm = round(side * 1000)
    grid = placement(weights)
    frame = tile(side_nm, len(weights))
    device = held(lib, cmim_name(side_nm)) or cmim_device(side_nm)
    rows, columns = len(grid), len(grid[0])
    px, py = frame.pitch_x, frame.pitch_y
    count = len(weights)
    vss_slot = count

    cell = gdstk.Cell(name)
    references = []
    for row in range(rows):
        for column in range(columns):
            references.append(gdstk.Reference(device, (column * px, row * py)))
    cell.add(*references)

    # TOP AND BOTTOM PLATES
    cut4 = via_rule("Via4")
    tracks = {}  # (channel, slot) to the x edges of the stubs that land on it
    for row in range(rows):
        for column in range(columns):
            x, y = column * px, row * py
            weight = grid[row][column]
            top_slot = vss_slot if weight is None else weight
            bottom_slot = vss_slot if weight is None else 2 * count - weight

            cover, strip, via = frame.cover, frame.strip, frame.via
            cell.add(rect((x + cover[0], y + cover[1], x + cover[2], y + cover[3]), "TopMetal1"),
                     rect((x + strip[0], y + strip[1], x + strip[2], y + strip[3]), "TopMetal1"),
                     rect((x + via[0], y + via[1], x + via[2], y + via[3]), "TopVia1"))

            low, high = frame.slot(top_slot)
            stub = (x + frame.t_stub[0], y + via[1] - _nm("TV1.c"), x + frame.t_stub[1],
                    y + max(high, via[3] + _nm("TV1.c")))
            cell.add(rect(stub, "Metal5"))
            cell.add(*[rect(cut, "Via4") for cut in via_array(stub[0], y + low, stub[2] - stub[0], TRACK_WIDTH_NM,
                                                               cut4)])
            tracks.setdefault((row, top_slot), []).extend((stub[0], stub[2]))

            low, high = frame.slot(bottom_slot)
            stub = (x + frame.b_stub[0], y - py + low, x + frame.b_stub[1], y)
            cell.add(rect(stub, "Metal5"))
            cell.add(*[rect(cut, "Via4") for cut in via_array(stub[0], stub[1], stub[2] - stub[0], TRACK_WIDTH_NM,
                                                               cut4)])
            tracks.setdefault((row - 1, bottom_slot), []).extend((stub[0], stub[2]))

    # TIE RING
    low, high = frame.slot(vss_slot)
    inner = (-frame.plate - RING_GAP_NM, -py + low - RING_GAP_NM,
             (columns - 1) * px + side_nm + frame.plate + RING_GAP_NM, (rows - 1) * py + high + RING_GAP_NM)
    drawn_ring = guard_ring(inner, pin_x=inner[0] + (inner[2] - inner[0]) // 2)
    cell.add(*drawn_ring.shapes)

    # BUSES
    left = [drawn_ring.outer[0] - BUS_GAP_NM - BUS_WIDTH_NM - index * (BUS_WIDTH_NM + BUS_SPACE_NM)
            for index in range(count)]
    right = [drawn_ring.outer[2] + BUS_GAP_NM + index * (BUS_WIDTH_NM + BUS_SPACE_NM) for index in range(count)]
    reach = {}
    cut3 = via_rule("Via3")
    for (channel, slot), xs in sorted(tracks.items()):
        low, high = frame.slot(slot)
        y0, y1 = channel * py + low, channel * py + high
        if slot == vss_slot:
            span = (inner[0] - RING_WIDTH_NM, inner[2] + RING_WIDTH_NM)
            for end in (span[0], inner[2]):
                cell.add(*via_stack(end, y0, RING_WIDTH_NM, TRACK_WIDTH_NM))
        elif slot < vss_slot:
            bus = left[slot]
            span = (bus, max(xs))
            reach.setdefault(f"T{slot}", []).append(y0)
            cell.add(*[rect(cut, "Via3") for cut in via_array(bus, y0, BUS_WIDTH_NM, TRACK_WIDTH_NM, cut3)])
        else:
            weight = 2 * count - slot
            bus = right[weight]
            span = (min(xs), bus + BUS_WIDTH_NM)
            reach.setdefault(f"B{weight}", []).append(y0)
            cell.add(*[rect(cut, "Via3") for cut in via_array(bus, y0, BUS_WIDTH_NM, TRACK_WIDTH_NM, cut3)])
        cell.add(rect((span[0], y0, span[1], y1), "Metal4"))

    # PORTS
    top = drawn_ring.outer[3] + LEAD_NM
    ports = []
    for prefix, buses in (("T", left), ("B", right)):
        for weight, x0 in enumerate(buses):
            port = f"{prefix}{weight}"
            cell.add(rect((x0, min(reach[port]), x0 + BUS_WIDTH_NM, top), "Metal3"))
            shapes, drawn = port_pin(port, "Metal3", (x0, top - PIN_NM, x0 + BUS_WIDTH_NM, top), BUS_WIDTH_NM,
                                     "inout")
            cell.add(*shapes)
            ports.append(drawn)
    ports.append(drawn_ring.port)

    if lib is not None:
        add_cell(lib, cell, [device])
    group = Group("units", tuple(Device(device.name, reference.origin[0] / 1000, reference.origin[1] / 1000)
                                 for reference in references))
    return Drawn(cell, tuple(ports)), group


def via_stack(x0, y0, width, height):
    """Via1 to Via3 with their Metal2 and Metal3 pads, from a Metal4 track down to the ring's Metal1."""
    shapes = [rect((x0, y0, x0 + width, y0 + height), layer) for layer in ("Metal2", "Metal3")]
    shapes += [rect(cut, "Via1") for cut in via1_under(x0, y0, width, height)]
    for layer in ("Via2", "Via3"):
        shapes += [rect(cut, layer) for cut in via_array(x0, y0, width, height, via_rule(layer))]
    return shapes


def unit_positions(weights, side):
    """Each unit's weight index (None for a dummy) and its MIM's centre in um, as placed."""
    check_request(weights, side)
    side_nm = round(side * 1000)
    grid = placement(weights)
    frame = tile(side_nm, len(weights))
    return [(weight, (column * frame.pitch_x + side_nm / 2) / 1000, (row * frame.pitch_y + side_nm / 2) / 1000)
            for row, cells in enumerate(grid) for column, weight in enumerate(cells)]


def mim_schematic(name, weights, side, generator, pins):
    """The array's subcircuit: one cap_cmim line per unit, top plate first, dummies last."""
    check_request(weights, side)
    grid = placement(weights)
    rows, columns = len(grid), len(grid[0])
    size = f"w={side:g}u l={side:g}u"
    dummies = sum(cell is None for cells in grid for cell in cells)
    lines = [
        f"* Generated by {generator}; do not edit.",
        f"* cap_cmim units of {side:g} um in weights ({', '.join(str(weight) for weight in weights)}), "
        f"{rows} rows by {columns} columns with {dummies} dummies",
        f".subckt {name} {' '.join(pins)}",
    ]
    for index, weight in enumerate(weights):
        lines += [f"XC{index}_{unit} T{index} B{index} cap_cmim {size}" for unit in range(1, weight + 1)]
    lines += [f"XD{unit} VSS VSS cap_cmim {size}" for unit in range(1, dummies + 1)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


class MimArrayDesign:
    """cap_cmim units in common centroid inside a ring of dummies and a tie ring (ports T0.., B0.., VSS).

    weights holds the unit count of each capacitor C_k, whose top plates join at T<k> and bottom plates at B<k>;
    side is the unit's width and length in um.
    """
    kind = "mim_array"

    def __init__(self, name, weights=(1, 2, 4), side=UNIT_SIDE_UM):
        self.name = name
        self.weights = parse_weights(weights)
        self.side = side
        check_request(self.weights, side)

    def draw(self, lib=None):
        return mim_cell(self.name, self.weights, self.side, lib)[0]

    def groups(self):
        return (mim_cell(self.name, self.weights, self.side)[1],)

    def units(self):
        return unit_positions(self.weights, self.side)

    def schematic(self, generator):
        pins = [port.name for port in self.draw().ports]
        return mim_schematic(self.name, self.weights, self.side, generator, pins)

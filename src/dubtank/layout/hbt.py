import gdstk

from dubtank.inductor.geometry import GRID_NM
from dubtank.kit import drc_rule
from dubtank.layout.draw import DrawError, Drawn, port_pin, rect, via1_under, via2, via_array
from dubtank.layout.guard import box_around, guard_ring
from dubtank.layout.kitcells import add_cell, held, kit_device
from dubtank.rules.guard_ring import Device, Group

NX_RANGE = (1, 10)  # the kit's npn13G2 PCell
PER_SIDE_MAX = 8

# npn13G2 PCell geometry in nm, from its origin at the first emitter
STRIPE_PITCH_NM = 1850
ACTIV_RING_NM = 3150  # outer edge of the device's own substrate Activ, beyond the first and last stripe
ACTIV_RING_WIDTH_NM = 500
BASE_PAD_NM = (-1260, -1020)
STRAP_NM = (-785, 775)  # one grid step above the emitter metal
STRAP_VIA_ROWS_NM = 800  # two rows of Via2 between the strap's two metals
E_LEAD_NM = 2000
EMITTER_REACH_NM = 925  # emitter Metal2 past the first and last stripe

# Wiring
STUB_WIDTH_NM = 1000
BUS_WIDTH_NM = 1000
BUS_SPACE_NM = 1000
RING_GAP_NM = 500  # device pSD to the guard ring's Activ
BUS_GAP_NM = 1000  # guard ring's pSD to the nearer bus
PIN_NM = 1000
LEAD_NM = 2000  # buses past the guard ring, where their ports are


def collector_pad_nm(nx):
    """The y extent of the npn13G2's collector Metal1, which the PCell draws taller for more than one stripe."""
    return (1010, 1250) if nx == 1 else (1020, 1460)


def centroid_order(per_side):
    """Side of each position along the row: ABBA repeated, so that both sides share one centroid."""
    return "ABBA" * (per_side // 2)


def check_request(per_side, nx):
    if not isinstance(nx, int) or not NX_RANGE[0] <= nx <= NX_RANGE[1]:
        raise DrawError(f"npn13G2 Nx {nx!r} is outside the kit's range {NX_RANGE[0]} to {NX_RANGE[1]}")
    if not isinstance(per_side, int) or per_side < 2 or per_side % 2 or per_side > PER_SIDE_MAX:
        raise DrawError(f"{per_side!r} devices per side: the pair takes an even number from 2 to {PER_SIDE_MAX}, "
                        f"for a common centroid")


def _via2(x0, y0, width, height):
    return via_array(x0, y0, width, height, via2())


def pair_cell(name, per_side, nx, lib=None):
    """The cross-coupled npn13G2 pair in its guard ring, and the devices that the ring must surround.

    Returns the drawing and its group. Each side's collectors and bases are joined on Metal3 buses, collectors above
    the row and bases below. The emitters share a strap on Metal2 and Metal3, which a Metal2 lead from the row's
    middle takes down past the base buses to the E port.
    """
    check_request(per_side, nx)
    device = held(lib, f"npn13G2_nx{nx}") or kit_device("npn13G2", f"npn13G2_nx{nx}", Nx=nx)
    stretch = STRIPE_PITCH_NM * (nx - 1)
    pitch = stretch + 2 * ACTIV_RING_NM - ACTIV_RING_WIDTH_NM  # neighbours share their substrate Activ
    order = centroid_order(per_side)

    cell = gdstk.Cell(name)
    references = [gdstk.Reference(device, (index * pitch, 0)) for index in range(len(order))]
    cell.add(*references)

    # the ring's pin sits a quarter along its lower side, clear of the emitter lead
    inner = box_around(references, RING_GAP_NM)
    drawn_ring = guard_ring(inner, pin_x=inner[0] + (inner[2] - inner[0]) // 4)
    cell.add(*drawn_ring.shapes)
    x_left = drawn_ring.outer[0] - LEAD_NM
    x_right = drawn_ring.outer[2] + LEAD_NM

    # buses: the nearer collector bus pairs with the farther base bus, so both cross-coupled loops are alike
    top, bottom = drawn_ring.outer[3], drawn_ring.outer[1]
    near_top = top + BUS_GAP_NM
    far_top = near_top + BUS_WIDTH_NM + BUS_SPACE_NM
    near_bottom = bottom - BUS_GAP_NM - BUS_WIDTH_NM
    far_bottom = near_bottom - BUS_SPACE_NM - BUS_WIDTH_NM
    buses = {
        "CP": near_top,
        "CN": far_top,
        "BP": near_bottom,
        "BN": far_bottom,
    }
    for y in buses.values():
        cell.add(rect((x_left, y, x_right, y + BUS_WIDTH_NM), "Metal3"))

    collector = collector_pad_nm(nx)
    enclosure = round(drc_rule("Mn.c") * 1000)
    for index, side in enumerate(order):
        middle = index * pitch + stretch // 2
        stub_left = middle - STUB_WIDTH_NM // 2
        suffix = "P" if side == "A" else "N"

        # collector up to its bus; stubs stop at their Via1 to keep the wide-line space to the emitter strap
        bus = buses[f"C{suffix}"]
        via1 = via1_under(stub_left, collector[0], STUB_WIDTH_NM, collector[1] - collector[0])
        start = min(cut[1] for cut in via1) - enclosure
        cell.add(rect((stub_left, start, stub_left + STUB_WIDTH_NM, bus + BUS_WIDTH_NM), "Metal2"))
        via2 = _via2(stub_left, bus, STUB_WIDTH_NM, BUS_WIDTH_NM)

        # base down to its bus
        bus = buses[f"B{suffix}"]
        below = via1_under(stub_left, BASE_PAD_NM[0], STUB_WIDTH_NM, BASE_PAD_NM[1] - BASE_PAD_NM[0])
        end = max(cut[3] for cut in below) + enclosure
        cell.add(rect((stub_left, bus, stub_left + STUB_WIDTH_NM, end), "Metal2"))
        via1 += below
        via2 += _via2(stub_left, bus, STUB_WIDTH_NM, BUS_WIDTH_NM)
        cell.add(*[rect(cut, "Via1") for cut in via1], *[rect(cut, "Via2") for cut in via2])

    # emitter strap over every device's emitter Metal2, doubled on Metal3, and a lead down from the row's middle
    first = -EMITTER_REACH_NM
    last = (len(order) - 1) * pitch + stretch + EMITTER_REACH_NM
    cell.add(rect((first, STRAP_NM[0], last, STRAP_NM[1]), "Metal2"), rect((first, STRAP_NM[0], last, STRAP_NM[1]),
                                                                             "Metal3"))
    height = STRAP_VIA_ROWS_NM
    lower = (STRAP_NM[0] + STRAP_NM[1] - height) // 2
    lower -= lower % GRID_NM
    cell.add(*[rect(cut, "Via2") for cut in _via2(first, lower, last - first, height)])
    middle = (per_side * 2 - 1) * pitch // 2 + stretch // 2
    lead = (middle - E_LEAD_NM // 2, buses["BN"] - BUS_GAP_NM - PIN_NM, middle + E_LEAD_NM // 2, STRAP_NM[0])
    cell.add(rect(lead, "Metal2"))

    # ports: the left end carries CP and BN, the right end CN and BP, as the core's tank halves sit
    ports = []
    for port, end in (("CP", "left"), ("CN", "right"), ("BP", "right"), ("BN", "left")):
        y = buses[port]
        x0 = x_left if end == "left" else x_right - PIN_NM
        shapes, drawn = port_pin(port, "Metal3", (x0, y, x0 + PIN_NM, y + BUS_WIDTH_NM), BUS_WIDTH_NM, "inout")
        cell.add(*shapes)
        ports.append(drawn)
    shapes, drawn = port_pin("E", "Metal2", (lead[0], lead[1], lead[2], lead[1] + PIN_NM), E_LEAD_NM, "inout")
    cell.add(*shapes)
    ports.append(drawn)
    ports.append(drawn_ring.port)

    if lib is not None:
        add_cell(lib, cell, [device])
    group = Group("pair", tuple(Device(device.name, reference.origin[0] / 1000, reference.origin[1] / 1000)
                                for reference in references))
    return Drawn(cell, tuple(ports)), group


def pair_schematic(name, per_side, nx, generator, pins):
    """The pair's subcircuit: one npn13G2 line per placed device, in the row's order."""
    check_request(per_side, nx)
    lines = [
        f"* Generated by {generator}; do not edit.",
        f"* cross-coupled npn13G2 pair, {per_side} per side of Nx = {nx}, placed {centroid_order(per_side)}",
        f".subckt {name} {' '.join(pins)}",
    ]
    for index, side in enumerate(centroid_order(per_side), start=1):
        suffix = "P" if side == "A" else "N"
        lines.append(f"XQ{index} C{suffix} B{suffix} E VSS npn13G2 Nx={nx}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"

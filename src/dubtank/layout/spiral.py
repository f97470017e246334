import math

import gdstk
import klayout.db as kdb
import numpy as np

from dubtank.inductor import geometry
from dubtank.kit import drc_rule
from dubtank.layout import draw
from dubtank.layout.draw import Drawn, box, rect
from dubtank.layout.layers import LAYERS, label

MARGIN_NM = 10000  # turns to the IND edge
STUB_NM = 2000  # lead past the IND edge, where the ports are labelled
PIN_DEPTH_NM = 2000  # IND pins inside the IND edge
TIE_GAP_NM = 2000  # IND edge to the substrate tie
TIE_WIDTH_NM = 360
TIE_IMPLANT_NM = 100  # pSD beyond the tie's Activ


class SpiralRuleError(ValueError):
    pass


def check_request(spiral):
    """Refuse a request that breaks a kit rule or leaves the generator's range."""
    width_rule = drc_rule("TM2.a")
    space_rule = drc_rule("TM2.b")
    wide_space_rule = drc_rule("TM2.bR")
    wide_line = drc_rule("TM2.bR_w")
    if spiral.w < width_rule - 1e-9:
        raise SpiralRuleError(f"w = {spiral.w} um is below TM2.a ({width_rule} um)")
    if spiral.s < space_rule - 1e-9:
        raise SpiralRuleError(f"s = {spiral.s} um is below TM2.b ({space_rule} um)")
    if spiral.w > wide_line + 1e-9 and spiral.s < wide_space_rule - 1e-9:
        raise SpiralRuleError(
            f"s = {spiral.s} um is below TM2.bR ({wide_space_rule} um beside TopMetal2 wider than {wide_line} um)")
    if spiral.d_in < spiral.s - 1e-9:
        raise SpiralRuleError(f"d_in = {spiral.d_in} um is below s, so the inner notch breaks TM2.b")
    slit_width = drc_rule("Slt.c")
    if spiral.w > slit_width + 1e-9:
        raise SpiralRuleError(f"w = {spiral.w} um is above Slt.c ({slit_width} um), where TopMetal2 needs slits")
    nofill_limit = drc_rule("GFil.i")
    size = ind_size_um(spiral)
    if size > nofill_limit + 1e-9:
        raise SpiralRuleError(
            f"the IND area is {size:g} um wide, above GFil.i ({nofill_limit:g} um for GatPoly:nofill)")
    if spiral.shape == "octagon":
        check_octagon(spiral, width_rule, slit_width)


def check_octagon(spiral, width_rule, slit_width):
    """Refuse an octagon whose diagonals or inner corners break the rules that the square meets by its sizes."""
    problems = geometry.octagon_problems(spiral)
    if problems:
        raise SpiralRuleError(f"the octagon cannot be drawn: {problems[0]}")
    diagonal = geometry.diagonal_width_nm(spiral) / math.sqrt(2) / 1000
    if diagonal < width_rule - 1e-9:
        raise SpiralRuleError(f"the diagonals are {diagonal:.4f} um wide, below TM2.a ({width_rule} um)")
    if diagonal > slit_width + 1e-9:
        raise SpiralRuleError(f"the diagonals are {diagonal:.4f} um wide, above Slt.c ({slit_width} um)")

    # The cut corners bring the hole's sides closer than d_in, so the notch is measured on the drawn trace
    s_nm = round(spiral.s * 1000)
    trace = kdb.Region(kdb.Polygon([kdb.Point(x, y) for x, y in geometry.octagon_outline_nm(spiral)]))
    pairs = list(trace.space_check(s_nm).each())
    if pairs:
        closest = min(pair.distance() for pair in pairs) / 1000
        raise SpiralRuleError(f"the octagon's hole is {closest:.4f} um across a cut corner, below s = {spiral.s:g} um "
                              f"(d_in is too small for an octagon)")


def ind_box_nm(spiral):
    """The IND area in nm, the turns' extent grown by the margin."""
    x0, y0, x1, y1 = (round(v) for v in geometry.turns_bbox_nm(spiral))
    return (x0 - MARGIN_NM, y0 - MARGIN_NM, x1 + MARGIN_NM, y1 + MARGIN_NM)


def ind_size_um(spiral):
    """The IND area's larger side in um."""
    x0, y0, x1, y1 = ind_box_nm(spiral)
    return max(x1 - x0, y1 - y0) / 1000


def turn_boxes_nm(spiral):
    """One box in nm per side of the square spiral, with square ends that fill the corners."""
    w, _, _ = spiral.nm()
    half = w / 2
    boxes = []
    corners = geometry.square_corners_nm(spiral)
    for (x0, y0), (x1, y1) in zip(corners[:-1], corners[1:]):
        boxes.append(box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
    return boxes


def turn_shapes(spiral):
    """The turns on TopMetal2: a rectangle per side of a square, one polygon for an octagon."""
    layer, datatype = LAYERS["TopMetal2"]
    if spiral.shape == "square":
        return [rect(side, "TopMetal2") for side in turn_boxes_nm(spiral)]
    return [gdstk.Polygon(geometry.octagon_outline_nm(spiral), layer=layer, datatype=datatype)]


def pad_x_nm(spiral):
    """Left edge in nm of the w by w via pad at the inner end."""
    return 0 if spiral.shape == "square" else geometry.octagon_start_nm(spiral)


def outer_lead_nm(spiral):
    """The TopMetal2 lead from the outer corner past the IND edge, its IND pin and its port stub, as boxes in nm."""
    w, _, _ = spiral.nm()
    ind = ind_box_nm(spiral)
    ox, oy = geometry.centreline_nm(spiral)[-1]
    dx, dy = geometry.outer_direction(spiral)
    half = w / 2
    if dx:
        edge = ind[2] if dx > 0 else ind[0]
        end = edge + dx * STUB_NM
        return (box(ox, oy - half, end, oy + half),
                box(edge - dx * PIN_DEPTH_NM, oy - half, edge, oy + half),
                box(edge, oy - half, end, oy + half))
    edge = ind[3] if dy > 0 else ind[1]
    end = edge + dy * STUB_NM
    return (box(ox - half, oy, ox + half, end),
            box(ox - half, edge - dy * PIN_DEPTH_NM, ox + half, edge),
            box(ox - half, edge, ox + half, end))


def underpass_box_nm(spiral):
    """The TopMetal1 underpass in nm, from the inner via pad down to the end of the LB stub."""
    w, _, _ = spiral.nm()
    x = pad_x_nm(spiral)
    return (x, ind_box_nm(spiral)[1] - STUB_NM, x + w, w)


def lead_lengths_um(spiral):
    """Centreline lengths of the outer TopMetal2 lead and of the TopMetal1 underpass, each to its port's stub end."""
    w, _, _ = spiral.nm()
    lead = outer_lead_nm(spiral)[0]
    dx, _ = geometry.outer_direction(spiral)
    outer = lead[2] - lead[0] if dx else lead[3] - lead[1]
    underpass = underpass_box_nm(spiral)
    return outer / 1000, (w / 2 - underpass[1]) / 1000


def formula_lead_lengths_um(n, w, s):
    """lead_lengths_um from n, w and s alone, on numpy arrays too: the underpass also spans the turns below the pad."""
    sides = geometry.formula_sides(n)
    reach = (MARGIN_NM + STUB_NM) / 1000 + np.asarray(w) / 2
    return reach, reach + (sides // 4) * (np.asarray(w) + s)


def underpass_crossings(spiral):
    """Number of turns that the underpass crosses below the via pad, each a w by w overlap."""
    w, _, _ = spiral.nm()
    x0, y0, x1, _ = underpass_box_nm(spiral)
    below_pad = gdstk.rectangle((x0, y0), (x1, 0))
    overlaps = gdstk.boolean(turn_shapes(spiral), below_pad, "and")
    for piece in overlaps:
        if abs(piece.area() - w * w) > 1:
            raise SpiralRuleError(f"the underpass crosses the turns in a piece of {piece.area() / 1e6:g} um2, "
                                  f"not a w by w square")
    return len(overlaps)


def spiral_cell(spiral, name="spiral", lib=None):
    """Draw a spiral on TopMetal2 with its TopMetal1 underpass and a substrate tie.

    Ports: LA (TopMetal2, the outer end), LB (TopMetal1, the inner end through the underpass) and VSS (Metal1, the
    tie). The cell is in nm and is added to lib when one is given.
    """
    check_request(spiral)
    w, _, _ = spiral.nm()
    cell = gdstk.Cell(name)

    # TURNS
    turns = turn_shapes(spiral)
    ind = ind_box_nm(spiral)

    # OUTER LEAD (LA)
    lead, la_pin, la_stub = outer_lead_nm(spiral)
    turns.append(rect(lead, "TopMetal2"))
    merged = gdstk.boolean(turns, [], "or", layer=LAYERS["TopMetal2"][0], datatype=LAYERS["TopMetal2"][1])
    cell.add(*merged)

    # UNDERPASS (LB)
    x = pad_x_nm(spiral)
    pad = (x, 0, x + w, w)
    underpass = underpass_box_nm(spiral)
    lb_pin = (x, ind[1], x + w, ind[1] + PIN_DEPTH_NM)
    lb_stub = (x, ind[1] - STUB_NM, x + w, ind[1])
    cell.add(rect(underpass, "TopMetal1"))
    for via in draw.via_array(pad[0], pad[1], w, w, draw.topvia2()):
        cell.add(rect(via, "TopVia2"))

    # PORTS
    la_shapes, la = draw.port_pin("LA", "TopMetal2", la_stub, w, "inout")
    lb_shapes, lb = draw.port_pin("LB", "TopMetal1", lb_stub, w, "inout")
    cell.add(*la_shapes, *lb_shapes)
    for pin, text in ((la_pin, "LA"), (lb_pin, "LB")):
        cell.add(rect(pin, "IND.pin"))
        cell.add(label("IND.text", ((pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2), text))

    # RECOGNITION AND BLOCKING LAYERS
    for layer in ("IND", "PWell.block", "Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill",
                  "Metal3.nofill", "Metal4.nofill", "Metal5.nofill", "TopMetal1.nofill", "TopMetal2.nofill"):
        cell.add(rect(ind, layer))
    cell.add(label("TEXT", (ind[0] + 1000, ind[3] - 1000), "inductor2"))

    # SUBSTRATE TIE
    tie, ground = draw.substrate_tie(ind[0] - TIE_GAP_NM - TIE_WIDTH_NM, ind[1], ind[3] - ind[1], TIE_WIDTH_NM,
                                     TIE_IMPLANT_NM, draw.contact())
    cell.add(*tie)

    if lib is not None:
        lib.add(cell)
    return Drawn(cell, (la, lb, ground))


def write_spiral_gds(spiral, path, name="spiral"):
    """Write the spiral as the one top cell of a GDS in 1 nm units; returns the path."""
    lib = gdstk.Library(unit=1e-9, precision=1e-9)
    spiral_cell(spiral, name, lib)
    lib.write_gds(str(path))
    return path

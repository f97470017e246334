from dubtank.inductor import subckt
from dubtank.inductor.geometry import Spiral
from dubtank.inductor.yue import load_substrate
from dubtank.layout.hbt import check_request as check_pair
from dubtank.layout.hbt import pair_cell, pair_schematic
from dubtank.layout.mos import check_request as check_mirror
from dubtank.layout.mos import mirror_cell, mirror_schematic
from dubtank.layout.spiral import spiral_cell
from dubtank.stack import load_stack


class SpiralDesign:
    """A spiral inductor cell, drawn and written as a schematic from the same ports (LA, LB, VSS).

    Sizes are in um: shape is square or octagon, n counts turns in quarters, w and s are the trace's width and
    space, and d_in is the inner diameter.
    """
    kind = "spiral"

    def __init__(self, name, shape, n, w, s, d_in):
        self.name = name
        self.spiral = Spiral(shape, n=n, w=w, s=s, d_in=d_in)

    def draw(self, lib=None):
        """The cell in nm and its ports, added to lib when one is given."""
        return spiral_cell(self.spiral, self.name, lib)

    def schematic(self, generator):
        """The cell's SPICE subcircuit, its pins the drawn ports in order; generator names the command."""
        pins = [port.name for port in self.draw().ports]
        stack = load_stack()
        return subckt.schematic(self.name, self.spiral, stack, load_substrate(stack), generator, pins)


class HbtPairDesign:
    """A cross-coupled npn13G2 pair in its guard ring (ports CP, CN, BP, BN, E, VSS).

    per_side is the even number of npn13G2 instances on each side, nx the emitter stripes of each.
    """
    kind = "hbt_pair"

    def __init__(self, name, per_side, nx):
        check_pair(per_side, nx)
        self.name = name
        self.per_side = per_side
        self.nx = nx

    def draw(self, lib=None):
        return pair_cell(self.name, self.per_side, self.nx, lib)[0]

    def groups(self):
        """The device groups that a guard ring must surround."""
        return (pair_cell(self.name, self.per_side, self.nx)[1],)

    def schematic(self, generator):
        pins = [port.name for port in self.draw().ports]
        return pair_schematic(self.name, self.per_side, self.nx, generator, pins)


class MirrorDesign:
    """The sg13_lv_nmos tail mirror with its base-bias branch in one guard ring (ports VB, TAIL, VTANK, VSS).

    ratio is the tail's unit count against the reference device's one; each unit has fingers of finger_width by
    length um.
    """
    kind = "mirror"

    def __init__(self, name, ratio, fingers, finger_width=10.0, length=2.0):
        check_mirror(ratio, fingers, finger_width, length)
        self.name = name
        self.ratio = ratio
        self.fingers = fingers
        self.finger_width = finger_width
        self.length = length

    def _sizes(self):
        return self.ratio, self.fingers, self.finger_width, self.length

    def draw(self, lib=None):
        return mirror_cell(self.name, *self._sizes(), lib)[0]

    def groups(self):
        return (mirror_cell(self.name, *self._sizes())[1],)

    def schematic(self, generator):
        pins = [port.name for port in self.draw().ports]
        return mirror_schematic(self.name, *self._sizes(), generator, pins)

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dubtank.inductor import geometry
from dubtank.inductor.jenei import MU_0, ModelError, inductance
from dubtank.layout.spiral import lead_lengths_um, underpass_crossings
from dubtank.stack import EPSILON_0, T_NOMINAL_C

F_DESIGN = 2.45e9  # Hz, centre of the core's band
SUBSTRATE_FILE = Path(__file__).resolve().parents[3] / "data" / "substrate.toml"
SUBSTRATE_KEYS = ("resistivity_ohm_m", "permittivity", "depth_um", "c_sub_f_per_um2", "g_sub_s_per_um2")
DERIVED_TOLERANCE = 1e-3
KIT_TOLERANCE = 0.01


@dataclass(frozen=True)
class Substrate:
    c_sub: float  # F/m2
    g_sub: float  # S/m2


def load_substrate(stack, path=SUBSTRATE_FILE):
    """C_sub and G_sub from the substrate file, checked against its own derivation and the kit's RSBLK."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: cannot read the substrate assumption ({error})") from error

    substrate, resistivity = read_substrate(table, str(path))
    if abs(resistivity - stack.rho_sub_typ) > KIT_TOLERANCE * stack.rho_sub_typ:
        raise ModelError(f"{path}: resistivity_ohm_m = {resistivity:g} differs from the kit's "
                         f"RSBLK target of {stack.rho_sub_typ:g} ohm m")
    return substrate


def positive_number(value):
    """True for a finite number above zero, and not for a bool or a string."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def read_substrate(table, source):
    """C_sub and G_sub of a substrate table, each checked against its derivation; also the table's resistivity."""
    values = {}
    for key in SUBSTRATE_KEYS:
        value = table.get(key)
        if not positive_number(value):
            raise ModelError(f"{source}: {key} must be a positive number, reads {value!r}")
        values[key] = float(value)

    depth = values["depth_um"] * 1e-6
    c_sub = values["c_sub_f_per_um2"] * 1e12
    g_sub = values["g_sub_s_per_um2"] * 1e12
    derived = {
        "c_sub_f_per_um2": (c_sub, EPSILON_0 * values["permittivity"] / depth),
        "g_sub_s_per_um2": (g_sub, 1 / (values["resistivity_ohm_m"] * depth)),
    }
    for key, (stated, expected) in derived.items():
        if abs(stated - expected) > DERIVED_TOLERANCE * expected:
            raise ModelError(f"{source}: {key} = {stated * 1e-12:g} does not follow from its resistivity, "
                             f"permittivity and depth ({expected * 1e-12:g})")
    return Substrate(c_sub=c_sub, g_sub=g_sub), values["resistivity_ohm_m"]


# SERIES BRANCH

def skin_depth(rho, f):
    return math.sqrt(rho / (math.pi * MU_0 * f))


def skin_resistance(rho, thickness, length, width, f):
    """Resistance of a line of the given length and width, in m, with current in t_eff = delta (1 - exp(-t / delta)).

    The binary-search paper, Section 2, prints Rs = rho / (w t_eff), which is not a resistance. Yue's model and the
    units need the length, so Rs = rho l / (w t_eff).
    """
    delta = skin_depth(rho, f)
    t_eff = delta * (1 - math.exp(-thickness / delta))
    return rho * length / (width * t_eff)


def closed_form_q(f, ls, rs, cs, cox, csi, rsi, c_lead):
    """Q with one end grounded from the Yue elements at f; plain arithmetic, so numpy arrays work too."""
    omega = 2 * math.pi * f
    rp = 1 / (omega ** 2 * cox ** 2 * rsi) + rsi * (cox + csi) ** 2 / cox ** 2
    cp = cox * (1 + omega ** 2 * (cox + csi) * csi * rsi ** 2) / (1 + omega ** 2 * (cox + csi) ** 2 * rsi ** 2)
    cp = cp + c_lead
    ratio = omega * ls / rs
    return ratio * rp / (rp + (ratio ** 2 + 1) * rs) * (1 - (cp + cs) * (omega ** 2 * ls + rs ** 2 / ls))


# MODEL

@dataclass(frozen=True)
class SpiralModel:
    """The Yue pi model of one spiral at one frequency, temperature and rtm2, in SI units.

    cox, csi and rsi are the shunt branch of the turns at each end. The outer TopMetal2 lead (at LA) and the
    TopMetal1 underpass (at LB) add their own area capacitance to the substrate.
    """

    f: float
    temp_c: float
    rtm2: float
    ls: float
    rs_coil: float  # TopMetal2 turns and outer lead
    rs_underpass: float  # TopMetal1
    length_coil: float  # m, TopMetal2 turns and outer lead
    length_underpass: float  # m
    cs: float
    cox: float
    csi: float
    rsi: float
    c_lead_outer: float
    c_lead_underpass: float

    @property
    def rs(self):
        return self.rs_coil + self.rs_underpass

    def shunt_impedance(self, f):
        omega = 2 * math.pi * f
        substrate = 1 / (1 / self.rsi + 1j * omega * self.csi)
        return 1 / (1j * omega * self.cox) + substrate

    def impedance(self, f=None):
        """Impedance at LA with LB grounded; Rs stays the one taken at the model's own frequency."""
        f = self.f if f is None else f
        omega = 2 * math.pi * f
        admittance = (1 / (self.rs + 1j * omega * self.ls) + 1j * omega * (self.cs + self.c_lead_outer)
                      + 1 / self.shunt_impedance(f))
        return 1 / admittance

    def l_effective(self, f=None):
        f = self.f if f is None else f
        return self.impedance(f).imag / (2 * math.pi * f)

    def q(self):
        """Q with LB grounded, by the binary-search paper's formula, Section 2, with the outer lead in Cp."""
        return closed_form_q(self.f, self.ls, self.rs, self.cs, self.cox, self.csi, self.rsi, self.c_lead_outer)

    def q_from_impedance(self, f=None):
        z = self.impedance(f)
        return z.imag / z.real


def spiral_model(spiral, stack, substrate, f=F_DESIGN, temp_c=T_NOMINAL_C, rtm2=1.0):
    """Yue model of a drawn spiral. Lengths follow doc/geometry.md; rtm2 scales both top metals' sheet resistance."""
    if not (math.isfinite(f) and f > 0):
        raise ModelError(f"f = {f} Hz must be positive")
    if not (math.isfinite(rtm2) and rtm2 > 0):
        raise ModelError(f"rtm2 = {rtm2} must be positive")
    if not (math.isfinite(temp_c) and temp_c > -273.15):
        raise ModelError(f"temperature {temp_c} C is not physical")

    w = spiral.w * 1e-6
    length = geometry.length_um(spiral) * 1e-6
    outer_lead, underpass = (value * 1e-6 for value in lead_lengths_um(spiral))
    area = length * w
    length_coil = length + outer_lead

    rho_tm2 = stack.rs_tm2_at(temp_c, rtm2) * stack.t_tm2
    rho_tm1 = stack.rs_tm1_at(temp_c, rtm2) * stack.t_tm1
    if rho_tm2 <= 0 or rho_tm1 <= 0:
        raise ModelError(f"the top metals' resistivity is not positive at {temp_c} C")

    return SpiralModel(
        f=f,
        temp_c=temp_c,
        rtm2=rtm2,
        ls=inductance(spiral, stack.t_tm2),
        rs_coil=skin_resistance(rho_tm2, stack.t_tm2, length_coil, w, f),
        rs_underpass=skin_resistance(rho_tm1, stack.t_tm1, underpass, w, f),
        length_coil=length_coil,
        length_underpass=underpass,
        cs=underpass_crossings(spiral) * w ** 2 * stack.eps_ox12 / stack.t_ox12,
        cox=area / 2 * stack.eps_ox / stack.t_ox,
        csi=area / 2 * substrate.c_sub,
        rsi=2 / (area * substrate.g_sub),
        c_lead_outer=outer_lead * w * stack.eps_ox / stack.t_ox,
        c_lead_underpass=underpass * w * stack.eps_ox1 / stack.t_ox1,
    )

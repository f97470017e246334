import math

import numpy as np

from dubtank.inductor import geometry

MU_0 = 4e-7 * math.pi  # H/m


class ModelError(ValueError):
    pass


def d_plus_um(n, w, s):
    """Mean distance of the positively coupled segments in um, or None at n = 1 where it is 0/0."""
    whole = math.floor(n + 1e-9)
    denominator = 3 * (2 * n - whole - 1)
    if abs(denominator) < 1e-9:
        return None
    return (w + s) * (3 * n - 2 * whole - 1) * (whole + 1) / denominator


def jenei_ls(n, w, s, length_um, thickness):
    """Ls in H from Jenei's closed form, with the coil length l in um and the metal thickness in m."""
    l = length_um * 1e-6
    scale = MU_0 / (2 * math.pi) * l

    l_self = scale * (math.log(l / (n * (w * 1e-6 + thickness))) - 0.2)
    m_minus = -0.47 * scale * n

    # The factor n - 1 of M+ vanishes at n = 1, where d+ is 0/0
    m_plus = 0.0
    d_plus = d_plus_um(n, w, s)
    if d_plus is not None and n > 1:
        ratio = l / (4 * n * d_plus * 1e-6)
        m_plus = scale * (n - 1) * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)

    ls = l_self + m_minus + m_plus
    if not math.isfinite(ls):
        raise ModelError(f"Jenei's Ls is {ls} for n = {n:g}, w = {w:g} um, s = {s:g} um, l = {length_um:g} um")
    return ls


def jenei_ls_array(n, w, s, length_um, thickness):
    """jenei_ls over numpy arrays of equal shape, for the grid search; M+ is zero wherever n = 1."""
    n, w, s, length_um = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (n, w, s, length_um)))
    l = length_um * 1e-6
    scale = MU_0 / (2 * math.pi) * l
    whole = np.floor(n + 1e-9)

    l_self = scale * (np.log(l / (n * (w * 1e-6 + thickness))) - 0.2)
    m_minus = -0.47 * scale * n

    coupled = n > 1
    denominator = np.where(coupled, 3 * (2 * n - whole - 1), 1.0)
    d_plus = np.where(coupled, (w + s) * (3 * n - 2 * whole - 1) * (whole + 1) / denominator, 1.0)
    # A non-finite input is reported below rather than warned about here
    with np.errstate(invalid="ignore", divide="ignore", over="ignore"):
        ratio = l / (4 * n * d_plus * 1e-6)
        bracket = np.arcsinh(ratio) - np.sqrt(1 + 1 / ratio ** 2) + 1 / ratio
        m_plus = np.where(coupled, scale * (n - 1) * bracket, 0.0)
        ls = l_self + m_minus + m_plus
    if not np.all(np.isfinite(ls)):
        index = np.flatnonzero(~np.isfinite(ls))[0]
        raise ModelError(f"Jenei's Ls is {ls.flat[index]} for n = {n.flat[index]:g}, w = {w.flat[index]:g} um, "
                         f"s = {s.flat[index]:g} um, l = {length_um.flat[index]:g} um")
    return ls


def inductance(spiral, thickness):
    """Ls in H of a drawn spiral, with l the drawn length of its turns and thickness the metal's in m.

    The paper's own l = (4n + 1) d_in + (4 N_i + 1) N_i (w + s) assumes another drawing and differs from ours by up
    to 62% within the generator's range, so the drawn length is used.
    """
    return jenei_ls(spiral.n, spiral.w, spiral.s, geometry.length_um(spiral), thickness)
